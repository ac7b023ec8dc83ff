// Small digital top that places the Soutia macro, brings its analog pins out and relays a request around it.
module soutia_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep_request,
    output logic       ready_seen,
    input  logic [1:0] relay_in,
    output logic [1:0] relay_out,
    inout  wire        IIN,
    inout  wire        VREF,
    inout  wire        IBIAS,
    inout  wire        VOUT
);

    logic       pd;
    logic       ready;
    logic [1:0] ready_sync;
    logic [1:0] west, east, south;

    // POWER-DOWN REQUEST
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pd <= 1'b1;
        else        pd <= sleep_request;

    // READY SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ready_sync <= 2'b00;
        else        ready_sync <= {ready_sync[0], ready};

    assign ready_seen = ready_sync[1];

    // RELAY
    // relay.tcl fixes each stage on one side of the macro, so that the nets
    // from west to east and from south to north (relay_out) must pass it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            west      <= 2'b00;
            east      <= 2'b00;
            south     <= 2'b00;
            relay_out <= 2'b00;
        end else begin
            west      <= relay_in;
            east      <= west;
            south     <= east;
            relay_out <= south;
        end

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
