# RELAY STAGES
# Each stage is fixed on one side of the macro, and synthesis names each flop
# after its register (west[0]$_DFF_PN0_, say). West and east share rows at the
# macro's middle and near its top edge, south and north share columns at its
# middle and near its east edge, with relay_out as the north stage.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# The east stages stand 5 um beyond the macro's right edge, on the 0.48 um site grid,
# so that they follow the macro's width.
set macro [$block findInst tia]
if {$macro eq "NULL"} {
    error "relay.tcl: no macro tia"
}
set right [expr {[[$macro getBBox] xMax] / double($micron)}]
set east [expr {ceil(($right + 5.0) / 0.48) * 0.48}]

set places [list \
    west[0]      19.20  98.28 \
    west[1]      19.20  56.70 \
    east[0]      $east  98.28 \
    east[1]      $east  56.70 \
    south[0]     190.08 22.68 \
    south[1]     120.00 22.68 \
    relay_out[0] 190.08 109.62 \
    relay_out[1] 120.00 109.62]

set flops {}
foreach inst [$block getInsts] {
    if {[regexp {^(\w+\[\d+\])\$} [string map {\\ {}} [$inst getName]] -> name]} {
        dict lappend flops $name $inst
    }
}

foreach {name x y} $places {
    if {![dict exists $flops $name] || [llength [dict get $flops $name]] != 1} {
        error "relay.tcl: no single flop for $name"
    }
    set inst [lindex [dict get $flops $name] 0]
    if {![string match "sg13g2_dfrbp*" [[$inst getMaster] getName]]} {
        error "relay.tcl: $name is a [[$inst getMaster] getName], not a flop"
    }
    set ylow [expr {round($y * $micron)}]

    # The flop takes the orientation of the row that it stands in.
    set orient ""
    foreach row [$block getRows] {
        if {[lindex [$row getOrigin] 1] == $ylow} {
            set orient [$row getOrient]
        }
    }
    if {$orient eq ""} {
        error "relay.tcl: no row at y $y for $name"
    }
    $inst setOrient $orient
    $inst setLocation [expr {round($x * $micron)}] $ylow
    $inst setPlacementStatus FIRM
    puts "relay.tcl: [$inst getName] at $x $y $orient"
}
