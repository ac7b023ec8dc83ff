// Wake sequencer: bias on at PD release, clamp off after 4 clocks, READY after 16.
module soutia_seq (
    input  logic PD,
    input  logic CLK,
    output logic bias_en,
    output logic clamp_en,
    output logic READY
);

    logic       awake;
    logic       gated_clock;
    logic [1:0] sync;
    logic [3:0] count;
    logic       open;

    // RESET AND BIAS
    assign awake   = ~PD;
    assign bias_en = awake;

    // CLOCK GATE
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clock),
        .CLK  (CLK),
        .GATE (awake)
    );

    // RELEASE SYNCHRONISER
    always_ff @(posedge gated_clock or negedge awake)
        if (!awake) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    // CYCLE COUNTER
    // The counter holds while sync[1] is low, so D equals Q at the asynchronous
    // release of the reset and no counter flop can go metastable.
    always_ff @(posedge gated_clock or negedge awake)
        if (!awake)                count <= 4'd0;
        else if (sync[1] && !READY) count <= count + 4'd1;

    // REGISTERED OUTPUTS
    always_ff @(posedge gated_clock or negedge awake)
        if (!awake) begin
            open  <= 1'b0;
            READY <= 1'b0;
        end else begin
            if (count == 4'd1)  open  <= 1'b1;
            if (count == 4'd13) READY <= 1'b1;
        end

    assign clamp_en = ~open;

endmodule
