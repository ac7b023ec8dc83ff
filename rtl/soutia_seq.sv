// Wake sequencer: bias on at PD release, clamp off after 4 clocks, READY after 16.
module soutia_seq (
    input  logic PD,
    input  logic CLK,
    output logic bias_en,
    output logic clamp_en,
    output logic READY
);

    logic       awake;
    logic [1:0] awake_delayed;
    logic       enabled;
    logic       clock_on;
    logic       gated_clock;
    logic [1:0] sync;
    logic [3:0] count;
    logic       open;
    logic       ready;

    // POWER-DOWN DECISION
    // PD arrives through the macro's Schmitt input, so awake is one clean decision.
    // READY falls on it at once. The bias, the clamp and the counter act on it two
    // delay cells later, so READY is low before the output moves, while a wake
    // starts the bias at once.
    assign awake = ~PD;

    sg13g2_dlygate4sd3_1 decision_delay_1 (.X(awake_delayed[0]), .A(awake));
    sg13g2_dlygate4sd3_1 decision_delay_2 (.X(awake_delayed[1]), .A(awake_delayed[0]));

    assign enabled = awake | awake_delayed[1];

    // CLOCK GATE
    // Closed again once READY is set, since nothing changes until the next sleep.
    assign clock_on = enabled & ~ready;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clock),
        .CLK  (CLK),
        .GATE (clock_on)
    );

    // RELEASE SYNCHRONISER
    always_ff @(posedge gated_clock or negedge enabled)
        if (!enabled) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};

    // CYCLE COUNTER
    // The counter holds while sync[1] is low, so D equals Q at the asynchronous
    // release of the reset and no counter flop can go metastable.
    always_ff @(posedge gated_clock or negedge enabled)
        if (!enabled)               count <= 4'd0;
        else if (sync[1] && !ready) count <= count + 4'd1;

    // REGISTERED OUTPUTS
    always_ff @(posedge gated_clock or negedge enabled)
        if (!enabled) begin
            open  <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (count == 4'd1)  open  <= 1'b1;
            if (count == 4'd13 && open) ready <= 1'b1;
        end

    // ANALOG LINES AND READY
    // A PD pulse about as long as the delay leaves only a runt on enabled, which can
    // reset some flops and not others. While ready is set it holds the bias on and
    // the clamp open, so no partial reset can move the output under a high READY.
    // READY also waits for the delayed decision, so that it cannot rise again before
    // the flops' reset has acted.
    assign bias_en  = enabled | ready;
    assign clamp_en = ~(open | ready);
    assign READY    = ready & awake & awake_delayed[1];

endmodule
