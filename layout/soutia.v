// Port view of the Soutia hard macro, to be read with its LEF and GDS.
module soutia (
`ifdef USE_POWER_PINS
    // The supplies are left out unless USE_POWER_PINS is defined, because a
    // place-and-route flow joins them by name from the LEF.
    inout  VDD,
    inout  VSS,
`endif
    inout  IIN,
    inout  VREF,
    inout  VOUT,
    inout  IBIAS,
    input  PD,
    input  CLK,
    output READY
);
endmodule
