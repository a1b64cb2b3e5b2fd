// Self-checking bench of vp_seq (RTL) against a small reference model of its behaviour.
//
// The model is the specification, not the RTL: after PDI falls, READY rises and HOLD falls on the
// 6th rising CLK edge (k counts edges with PDI low, saturating at 6); PDI high clears k at once. From
// a forced start state (any value of the state flops, illegal ones included, with PDI low) the model
// only asks that READY = 1, HOLD = 0 is reached within 6 edges and kept, that READY never falls
// without PDI, and that HOLD = not READY from the first edge on.
// Stimulus: random PDI pulses (1.5 ns to 8 clocks wide) and low times (under and over the count) at
// random phases, and random start states forced at random phases. PDI moves only at odd half
// nanoseconds, so it never meets a CLK edge (edges are on multiples of 2500 ns) and the model stays
// exact. HOLD and READY are checked every clock (mid-low phase) and 1 ns after every PDI move.
// Prints "failures = N" at the end.
`timescale 1ns/1ps
module tb_seq;
    localparam real TCLK  = 5000.0;   // 200 kHz
    localparam int  NEVT  = 20000;     // stimulus events

    logic CLK = 1'b0, PDI = 1'b0;   // PDI rises at 0.5 ns: the first reset is an edge
    logic HOLD, READY;
    vp_seq dut (.CLK(CLK), .PDI(PDI), .HOLD(HOLD), .READY(READY));

    always #(TCLK / 2) CLK = ~CLK;

    // ---- deterministic random numbers (xorshift32), the same on every simulator ----
    int unsigned rng = 32'h1d2c_3b4a;
    function automatic int unsigned rnd();
        rng ^= rng << 13; rng ^= rng >> 17; rng ^= rng << 5;
        return rng;
    endfunction
    function automatic int unsigned rnd_below(int unsigned n);
        return rnd() % n;
    endfunction

    // ---- reference model ----
    int  k     = 0;        // rising edges with PDI low since PDI fell, saturating at 6
    bit  known = 1'b1;     // 0 after a forced start state, until the terminal count is reached
    int  budget = 0;       // edges left to reach the terminal count from a forced state
    int  edges_since_force = 0;
    real t_fall = 0.0;     // when PDI last fell
    bit  prev_ready = 1'b0;
    bit  timed = 1'b0;     // READY's next rise follows a PDI fall (not a forced state)

    int failures = 0, checks = 0, releases = 0, restarts = 0, forced = 0, forced_ok = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.3f us: %s (PDI %b, k %0d, known %b, READY %b, HOLD %b)",
                     $realtime / 1000.0, what, PDI, k, known, READY, HOLD);
    endtask

    always @(posedge PDI) begin
        if (known && k > 0 && k < 6) restarts++;
        k = 0; known = 1'b1;
    end
    always @(negedge PDI) begin t_fall = $realtime; timed = 1'b1; end

    // The model steps on each rising edge, after the flops have taken it (same time, later slot).
    always @(posedge CLK) begin
        #0.001;
        if (!PDI) begin
            if (known) begin
                if (k < 6) k++;
            end else begin
                edges_since_force++;
                if (READY === 1'b1 && HOLD === 1'b0) begin
                    known = 1'b1; k = 6; forced_ok++;
                end else if (edges_since_force >= budget) begin
                    fail("no terminal count within 6 edges of a forced start state");
                    known = 1'b1; k = 6;  // one failure per forced state
                end
            end
        end
    end

    task automatic check(string when);
        checks++;
        if ($isunknown({READY, HOLD})) begin
            fail({"unknown output ", when});
        end else if (known) begin
            if (READY !== (k >= 6)) fail({"READY differs from the model ", when});
            if (HOLD !== (k < 6))   fail({"HOLD differs from the model ", when});
        end else begin
            if (edges_since_force > 0 && HOLD === READY) fail({"HOLD equals READY ", when});
            if (prev_ready && !READY) fail({"READY fell without PDI ", when});
        end
        prev_ready = READY;
    endtask

    // Every clock, mid-low phase; and count the releases with their delay.
    always @(negedge CLK) begin
        #1000;
        check("at a clock check");
    end
    always @(posedge READY) begin
        #0.002;
        if (timed && known && !PDI && k == 6) begin
            real dt;
            dt = $realtime - t_fall;
            releases++;
            if (dt < 25000.0 || dt > 30000.0)
                fail($sformatf("READY rose %0.1f us after PDI fell, not 25 to 30 us", dt / 1000.0));
        end
    end

    // Force every state flop to a random value (illegal ones included) with PDI low.
    task automatic force_state();
        logic [4:0] v;
        v = 5'(rnd());
        force dut.s1 = v[0]; force dut.s2 = v[1]; force dut.cnt = v[3:2];
        force dut.ready_q = v[4];
        #0.5;
        release dut.s1; release dut.s2; release dut.cnt; release dut.ready_q;
        known = 1'b0; timed = 1'b0; budget = 6; edges_since_force = 0; prev_ready = READY; forced++;
    endtask

    // Wait a random time, ending on an odd half nanosecond (never on a clock edge).
    task automatic wait_random(int unsigned max_ns);
        #(real'(rnd_below(max_ns)) + 0.5 - ($realtime - $floor($realtime)));
    endtask

    initial begin
        #0.5 PDI = 1'b1;
        #1 check("in the first reset");
        for (int i = 0; i < NEVT; i++) begin
            int unsigned kind;
            kind = rnd_below(8);
            if (kind == 0 && !PDI) begin
                wait_random(3 * int'(TCLK));
                force_state();
                check("just after a forced state");
            end else begin
                // PDI high for 0.5 ns up to 8 clocks, then low for 0 to 10 clocks.
                if (rnd_below(4) == 0) #0.5; else wait_random(8 * int'(TCLK));
                PDI = 1'b1;
                #1 check("1 ns after PDI rose");
                if (rnd_below(6) == 0) #0.5; else wait_random(8 * int'(TCLK));
                PDI = 1'b0;
                #1 check("1 ns after PDI fell");
                wait_random(10 * int'(TCLK));
            end
        end
        #(8 * TCLK);
        if (releases < 100)  fail($sformatf("only %0d releases seen", releases));
        if (restarts < 100)  fail($sformatf("only %0d restarts mid-count seen", restarts));
        if (forced < 100)    fail($sformatf("only %0d forced start states", forced));
        if (forced_ok < 50)  fail($sformatf("only %0d forced states ran to the terminal count", forced_ok));
        $display("seq bench: %0d checks, %0d releases, %0d restarts mid-count, %0d forced start states (%0d reached the terminal count)",
                 checks, releases, restarts, forced, forced_ok);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
