yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl

# READ
read_liberty -lib $liberty
read_slang rtl/soutia_seq.sv --top soutia_seq
hierarchy -check -top soutia_seq

# MAP
synth -top soutia_seq -flatten
dfflibmap -liberty $liberty
# dfflibmap places one inverter of PD at every flop's reset, so they are merged
# into the one that drives bias_en.
opt_merge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECK
check -assert
stat -liberty $liberty

# WRITE
write_verilog -noattr $out/soutia_seq.v
write_json $out/soutia_seq.json
