# PINS ON THE EAST EDGE
# The block sits beside the analog part of the macro, so every pin faces it. Pins
# are on Metal3 tracks (0.48 um pitch from the die's origin), seven tracks apart.
set pitch 0.48
set first 12
foreach name {clamp_en bias_en READY CLK PD} {
    place_pin -pin_name $name -layer Metal3 -location [list 32.16 [expr {$first * $pitch}]] \
        -pin_size {0.8 0.2}
    incr first 7
}
