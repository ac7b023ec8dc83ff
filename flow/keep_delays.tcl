# DELAY CELLS OF THE POWER-DOWN DECISION
# The flow removes buffers that synthesis left, and it counts delay cells as buffers.
# These two hold READY's lead over the analog lines, so they are kept as drawn.
set_dont_touch [get_cells decision_delay_*]
