// Reset test of the synthesised vp_seq netlist (build/seq/vp_seq.v) on the kit's cell Verilog.
//
// No flop is initialised: the kit's flop primitives start at x, as a macro without power-on reset
// does. The clock runs with PDI low first (outputs may be x: not counted), then PDI is asserted in
// the middle of a clock's low phase and held over three clocks, then the clock stops for a while
// with PDI still high, then PDI is released mid-high. HOLD and READY are sampled at fixed times
// during reset (10 ns after PDI rose, at every quarter clock, with the clock stopped) and after the
// release (every quarter clock for 10 clocks). unknown_outputs is the number of outputs (HOLD,
// READY) that were x or z at any of those samples. The expected values are checked too, so that a
// netlist that only drives constants doesn't pass: READY 0 / HOLD 1 during reset, READY 1 / HOLD 0
// from the 6th rising edge after the release; a mismatch is printed and counted in wrong_samples
// (an informational line, not a figure).
`timescale 1ns/10ps
module tb_reset;
    localparam time TCLK = 5000;

    reg  CLK = 1'b0, PDI = 1'b0;
    reg  clk_on = 1'b1;
    wire HOLD, READY;
    vp_seq dut (.CLK(CLK), .PDI(PDI), .HOLD(HOLD), .READY(READY));

    always #(TCLK / 2) if (clk_on) CLK = ~CLK; else CLK = CLK;

    integer samples = 0, wrong = 0;
    reg     hold_unknown = 1'b0, ready_unknown = 1'b0;
    integer edges_after_release = -1;

    always @(posedge CLK) if (edges_after_release >= 0) edges_after_release = edges_after_release + 1;

    task sample(input exp_ready);
        begin
            samples = samples + 1;
            if (HOLD !== 1'b0 && HOLD !== 1'b1) hold_unknown = 1'b1;
            if (READY !== 1'b0 && READY !== 1'b1) ready_unknown = 1'b1;
            if (READY !== exp_ready || HOLD !== !exp_ready) begin
                wrong = wrong + 1;
                if (wrong <= 10)
                    $display("at %0t: READY %b HOLD %b, expected READY %b HOLD %b",
                             $time, READY, HOLD, exp_ready, !exp_ready);
            end
        end
    endtask

    integer i;
    initial begin
        // Clock with PDI low: the flops stay x (nothing has set them).
        #(3 * TCLK + TCLK / 2 + TCLK / 4);
        if (READY !== 1'bx && HOLD !== 1'bx)
            $display("note: outputs were known before reset (READY %b HOLD %b)", READY, HOLD);
        // Assert reset mid-low, sample during reset with the clock running.
        PDI = 1'b1;
        #10 sample(1'b0);
        for (i = 0; i < 12; i = i + 1) begin
            #(TCLK / 4) sample(1'b0);
        end
        // Stop the clock (low) with PDI high, sample, then restart it.
        @(negedge CLK) clk_on = 1'b0;
        #(2 * TCLK) sample(1'b0);
        clk_on = 1'b1;
        // Release PDI in the middle of the high phase.
        @(posedge CLK) #(TCLK / 4);
        PDI = 1'b0;
        edges_after_release = 0;
        #10 sample(1'b0);
        for (i = 0; i < 40; i = i + 1) begin
            #(TCLK / 4) sample(edges_after_release >= 6);
        end
        $display("reset test: %0d samples, %0d with a wrong value", samples, wrong);
        $display("wrong_samples: %0d", wrong);
        $display("unknown_outputs = %0d", hold_unknown + ready_unknown);
        $finish;
    end
endmodule
