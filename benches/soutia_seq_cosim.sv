`timescale 1ns/1ps

module soutia_seq_cosim (
    input  logic [1:0] inputs,   // PD, CLK
    output logic [2:0] outputs   // bias_en, clamp_en, READY
);

    soutia_seq sequencer (
        .PD       (inputs[1]),
        .CLK      (inputs[0]),
        .bias_en  (outputs[2]),
        .clamp_en (outputs[1]),
        .READY    (outputs[0])
    );

    // READY must fall before the bias and the clamp move, and only the two delay
    // cells order them, so they take their delay from the kit's typical Liberty
    // (1.2 V, 25 C, smallest slew and load). Every other cell keeps the zero delay
    // of the kit's models.
    initial $sdf_annotate("soutia_seq_delays.sdf", sequencer);

endmodule
