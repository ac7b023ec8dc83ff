# The kit's PCells are read as they are, so that their layers survive.
gds readonly true
gds read $::env(LEF_GDS)
load soutia
select top cell

# PINS
# Labels on MetalN.text become pins only through port makeall, and Magic gives
# them no direction of their own.
port makeall
foreach name {PD CLK} { port $name class input }
port READY class output
foreach name {IIN VREF IBIAS} {
    port $name class input
    port $name use analog
}
port VOUT class output
port VOUT use analog

# Every metal that the macro uses is blocked outside the pins.
lef write $::env(LEF_OUT) -hide
quit -noprompt
