// Empty module of the Soutia hard macro for synthesis; the flow reads its LEF and GDS.
module soutia (
    input  IIN,
    input  VREF,
    output VOUT,
    input  IBIAS,
    input  PD,
    input  CLK,
    output READY
);
endmodule
