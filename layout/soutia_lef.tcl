# The kit's PCells are read as they are, so that their layers survive.
gds readonly true
gds read $::env(LEF_GDS)
load soutia
select top cell

# PINS
# Labels on MetalN.text become pins only through port makeall, and Magic gives
# them no direction of their own. The analog pins are inout, because they carry
# current both ways and no logic drives them.
port makeall
foreach name {PD CLK} { port $name class input }
port READY class output
foreach name {IIN VREF VOUT IBIAS} {
    port $name class bidirectional
    port $name use analog
}
port VDD class bidirectional
port VDD use power
port VSS class bidirectional
port VSS use ground

# OUTLINE
set outline [property FIXED_BBOX]
if {[llength $outline] != 4} {
    puts stderr "soutia_lef: soutia has no prBoundary"
    exit 1
}
lassign $outline left bottom right top

# SUPPLY STRAP LABELS
# Read before flattening, so that only the macro's own labels count.
box ${left}um ${bottom}um ${right}um ${top}um
select area labels
set straps {}
foreach text [setlabel text] where [setlabel box] {
    if {$text eq "VDD" || $text eq "VSS"} {
        dict lappend straps $text [lrange $where 0 1]
    }
}
if {[lsort [dict keys $straps]] ne {VDD VSS}} {
    puts stderr "soutia_lef: no labels of both VDD and VSS"
    exit 1
}

# FLATTEN
# The abstract is written from a flat copy in memory, so that the vias of the
# child cells can be taken out of the straps below. The GDS is not written.
box ${left}um ${bottom}um ${right}um ${top}um
select area
foreach use [lsort -unique [lmap entry [lindex [what -list] 2] {lindex $entry 0}]] {
    select clear
    select cell $use
    flatten -doinplace
}
select clear

# WHOLE SUPPLY STRAPS
# Magic makes a pin of the stretch of metal under a label, and every TopVia1
# splits a strap into such stretches, leaving the via pieces neither pin nor
# obstruction. The vias are replaced by plain TopMetal1 over the strap, so that
# each strap is one pin shape from end to end.
dict for {net points} $straps {
    set reach {}
    foreach point $points {
        lassign $point x y
        box ${x}um ${y}um ${x}um ${y}um
        select clear
        select chunk metal6
        if {[lindex [what -list] 0] ne "metal6"} {
            puts stderr "soutia_lef: $net label at $x $y is not on TopMetal1"
            exit 1
        }
        set piece [select bbox]
        if {$reach eq {}} {
            set reach $piece
        } else {
            lassign $reach x0 y0 x1 y1
            lassign $piece u0 v0 u1 v1
            set reach [list [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] \
                           [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]]
        }
    }
    select clear
    box values {*}$reach
    erase v5
    paint m6
}

# BLOCKAGE
# lef write -hide blocks, on each layer, the bounding box of that layer's shapes
# less each pin's own shape and its spacing. A dot of every metal at two corners
# of the outline makes that box the whole outline on Metal1 to TopMetal1.
set dot 0.01
foreach layer {m1 m2 m3 m4 m5 m6} {
    box ${left}um ${bottom}um [expr {$left + $dot}]um [expr {$bottom + $dot}]um
    paint $layer
    box [expr {$right - $dot}]um [expr {$top - $dot}]um ${right}um ${top}um
    paint $layer
}

lef write $::env(LEF_OUT) -hide
quit -noprompt
