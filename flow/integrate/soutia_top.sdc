current_design soutia_top

set clk_period 125.0    ;# 8 MHz, the macro's wake clock

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DIGITAL PORTS
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {sleep_request rst_n relay_in[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {ready_seen relay_out[*]}]

# ANALOG PORTS
# IIN, VREF, IBIAS and VOUT are wires to the macro's analog pins, with no timing.
set_false_path -through [get_ports {IIN VREF IBIAS VOUT}]
