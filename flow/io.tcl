# PINS ON THE SOUTH EDGE
# The block sits above the analog part of the macro, so every pin faces it. Pins
# are on Metal2 tracks (0.42 um pitch from the die's origin), eight tracks apart.
set pitch 0.42
set first 12
foreach name {PD CLK READY bias_en clamp_en} {
    place_pin -pin_name $name -layer Metal2 -location [list [expr {$first * $pitch}] 0.0] \
        -pin_size {0.2 0.8}
    incr first 8
}
