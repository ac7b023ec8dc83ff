* soutia_fb
.subckt soutia_fb FB IIN VSS

* 100 kOhm at 260 Ohm/sq, w of 1 um for 1/f noise and matching to the layout
xrf FB IIN VSS rppd w=1u l=384u b=0
* 1.06 pF, Rf-Cf pole near 1.5 MHz
* top plate on IIN, so the Metal5 plate's substrate capacitance loads FB
xcf IIN FB cap_cmim w=26.6u l=26.6u

.ends soutia_fb
