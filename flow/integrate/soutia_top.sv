// Small digital top that places the Soutia macro and brings its analog pins out.
module soutia_top (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep_request,
    output logic ready_seen,
    input  wire  IIN,
    input  wire  VREF,
    input  wire  IBIAS,
    output wire  VOUT
);

    logic       pd;
    logic       ready;
    logic [1:0] ready_sync;

    // POWER-DOWN REQUEST
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pd <= 1'b1;
        else        pd <= sleep_request;

    // READY SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ready_sync <= 2'b00;
        else        ready_sync <= {ready_sync[0], ready};

    assign ready_seen = ready_sync[1];

    soutia tia (
        .IIN   (IIN),
        .VREF  (VREF),
        .VOUT  (VOUT),
        .IBIAS (IBIAS),
        .PD    (pd),
        .CLK   (clk),
        .READY (ready)
    );

endmodule
