# ANALOG NETS
# Repair and buffering must leave the wires between the analog ports and the macro alone.
set_dont_touch [get_nets {IIN VREF IBIAS VOUT}]
