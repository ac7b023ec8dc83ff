# The macro's pins sit on the router's tracks from its own origin. The Metal2 and
# Metal4 tracks repeat every 0.42 um and the Metal3 and Metal5 tracks every 0.48 um,
# and the rows every 3.78 um, so the origin lies on a multiple of 3.36 um in x and
# of 30.24 um in y.
place_macro -macro_name tia -location {40.32 30.24} -orientation R0
