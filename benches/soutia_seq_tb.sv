`timescale 1ns/1ps

module soutia_seq_tb;

    localparam real PERIOD    = 125.0;  // 8 MHz
    localparam real NEAR_EDGE = 5.0;    // PD release this close to an edge may count one cycle late
    localparam int  WAKES     = 40;

    logic PD;
    logic CLK = 1'b0;
    wire  bias_en, clamp_en, READY;

    int passed = 0;
    int failed = 0;
    int rises = 0;
    int sleep_edges = 0;
    int awake_edges = 0;
    int reset_unknowns = 0;
    int seed = 20240611;

    real fixed_offsets[] = '{0.3, 2.0, 10.0, 40.0, 61.0, 64.0, 100.0, 123.0, 124.7};

    soutia_seq dut (
        .PD       (PD),
        .CLK      (CLK),
        .bias_en  (bias_en),
        .clamp_en (clamp_en),
        .READY    (READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;
    always @(posedge CLK) rises++;

    // GATED CLOCK MONITOR
    always @(posedge dut.gated_clock)
        if (PD !== 1'b0) sleep_edges++;
        else             awake_edges++;

    task automatic check(input bit condition, input string message);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    task automatic check_asleep(input string where);
        check(bias_en === 1'b0,  {where, ": bias_en not low"});
        check(clamp_en === 1'b1, {where, ": clamp_en not high"});
        check(READY === 1'b0,    {where, ": READY not low"});
        check(dut.sync === 2'b00 && dut.count === 4'd0 && dut.open === 1'b0,
              {where, ": flops not in reset"});
    endtask

    // Releases PD at a given offset after a rising CLK edge, then counts edges
    // until clamp_en falls and READY rises.
    task automatic wake(input real offset, input int edges_awake, input real extra);
        int  start;
        int  edge_count = 0;
        int  clamp_edge = 0;
        int  ready_edge = 0;
        real near;
        bit  late_allowed;

        @(posedge CLK);
        #(offset);
        near = (offset < PERIOD - offset) ? offset : PERIOD - offset;
        late_allowed = near < NEAR_EDGE;
        check_asleep("before wake");
        PD = 1'b0;
        start = rises;
        #0.1;
        check(bias_en === 1'b1, $sformatf("bias_en did not follow PD (offset %0.2f ns)", offset));

        while (edge_count < edges_awake) begin
            @(posedge CLK);
            #1;
            edge_count = rises - start;
            if (clamp_edge == 0 && clamp_en === 1'b0) clamp_edge = edge_count;
            if (ready_edge == 0 && READY === 1'b1)    ready_edge = edge_count;
            if (clamp_edge != 0)
                check(clamp_en === 1'b0, $sformatf("clamp_en rose again at edge %0d", edge_count));
            if (ready_edge != 0)
                check(READY === 1'b1, $sformatf("READY fell again at edge %0d", edge_count));
            check(bias_en === 1'b1, $sformatf("bias_en dropped at edge %0d", edge_count));
        end

        if (edges_awake >= 18) begin
            check(clamp_edge == 4 || (late_allowed && clamp_edge == 5),
                  $sformatf("clamp_en fell on edge %0d (offset %0.2f ns)", clamp_edge, offset));
            check(ready_edge == 16 || (late_allowed && ready_edge == 17),
                  $sformatf("READY rose on edge %0d (offset %0.2f ns)", ready_edge, offset));
            check(ready_edge - clamp_edge == 12,
                  $sformatf("clamp_en to READY took %0d edges", ready_edge - clamp_edge));
        end else begin
            check(clamp_edge == 0 || clamp_edge >= 4,
                  $sformatf("clamp_en fell early on edge %0d", clamp_edge));
            check(ready_edge == 0 || ready_edge >= 16,
                  $sformatf("READY rose early on edge %0d", ready_edge));
        end

        #(extra);
        PD = 1'b1;
        #0.5;
        check_asleep($sformatf("PD rise %0.2f ns after edge %0d", extra + 1.0, edges_awake));

        repeat (3) @(posedge CLK);
        #1;
        check_asleep("sleep with CLK running");
    endtask

    // STIMULUS
    initial begin
        real offset;
        int  edges_awake;
        real extra;
        logic [2:0] outputs;

        void'($urandom(seed));

        // PD comes up high with VDD
        #1 PD = 1'b1;
        #10;
        outputs = {bias_en, clamp_en, READY};
        foreach (outputs[i])
            if ($isunknown(outputs[i])) reset_unknowns++;
        check(reset_unknowns == 0, $sformatf("%0d outputs unknown after reset", reset_unknowns));
        check(bias_en === 1'b0 && clamp_en === 1'b1 && READY === 1'b0,
              "outputs wrong with PD high from power-up");
        repeat (4) @(posedge CLK);

        // Offsets around both clock edges, then random ones
        foreach (fixed_offsets[i])
            wake(fixed_offsets[i], 20, 30.0);

        for (int i = 0; i < WAKES; i++) begin
            offset      = 0.2 + ($urandom % 1246) / 10.0;
            edges_awake = (i % 2 == 0) ? 20 : 1 + $urandom % 19;
            extra       = 0.2 + ($urandom % 1226) / 10.0;
            wake(offset, edges_awake, extra);
            repeat ($urandom % 3) @(negedge CLK);
        end

        check(sleep_edges == 0, $sformatf("%0d gated clock edges while PD was high", sleep_edges));
        check(awake_edges > 0, "gated clock never ran");

        $display("reset unknowns: %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
        $finish_and_return(failed != 0);
`else
        if (failed != 0) $fatal(1);
        $finish;
`endif
    end

endmodule
