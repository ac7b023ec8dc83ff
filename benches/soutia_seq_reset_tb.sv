`timescale 1ns/1ps

module soutia_seq_reset_tb;

    localparam real PERIOD = 125.0;  // 8 MHz
    localparam real SAMPLE = 10.0;   // time between checks

    // PD is high from power-up and CLK is unknown until its source starts.
    logic PD = 1'b1;
    logic CLK = 1'bx;
    wire  bias_en, clamp_en, READY;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    bit sampling = 1'b0;
    string phase = "power-up";

    soutia_seq dut (
        .PD       (PD),
        .CLK      (CLK),
        .bias_en  (bias_en),
        .clamp_en (clamp_en),
        .READY    (READY)
    );

    // CHECK
    // Every output is counted each time that it is x or z. A known output in the
    // wrong state, or a flop out of reset, is a failure.
    task automatic check(input string where);
        logic [2:0] outputs;
        logic [1:0] sync;
        logic [3:0] count;
        logic       open;
        logic       ready;

        outputs = {bias_en, clamp_en, READY};
        sync    = dut.sync;
        count   = dut.count;
        open    = dut.open;
        ready   = dut.ready;
        checks++;

        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
        if (!$isunknown(outputs) && outputs !== 3'b010) begin
            failures++;
            $display("FAIL at %0.1f ns, %s: bias_en %b clamp_en %b READY %b",
                     $realtime, where, bias_en, clamp_en, READY);
        end
        if ({sync, count, open, ready} !== 8'b0) begin
            failures++;
            $display("FAIL at %0.1f ns, %s: sync %b count %b open %b ready %b",
                     $realtime, where, sync, count, open, ready);
        end
        if ($isunknown(outputs))
            $display("UNKNOWN at %0.1f ns, %s: bias_en %b clamp_en %b READY %b",
                     $realtime, where, bias_en, clamp_en, READY);
    endtask

    always #(SAMPLE) if (sampling) check(phase);
    always @(CLK) if (sampling) #1 check({phase, ", after a CLK edge"});

    // CLOCK
    task automatic run_clock(input int cycles);
        repeat (cycles) begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    endtask

    // STIMULUS
    initial begin
        #2;
        sampling = 1'b1;
        check("after reset");
        #(2 * PERIOD);

        phase = "CLK starting low";
        CLK = 1'b0;
        #(PERIOD / 2);
        phase = "CLK running";
        run_clock(8);

        phase = "CLK stopped low";
        #(6 * PERIOD);

        phase = "CLK running again";
        run_clock(4);

        phase = "CLK stopped high";
        CLK = 1'b1;
        #(6 * PERIOD);

        phase = "CLK running after a stop high";
        CLK = 1'b0;
        #(PERIOD / 2);
        run_clock(4);

        sampling = 1'b0;
        $display("reset checks: %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
