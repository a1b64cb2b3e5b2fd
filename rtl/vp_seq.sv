// vp_seq: wake-up sequencer of Veepath.
//
// PDI is the buffered PD (1 = sleep), asynchronous to CLK (200 kHz). PDI high resets every flop at
// once, asynchronously: READY low, HOLD high. Its release is synchronised in two flops (s1, s2:
// asynchronous assert, synchronous release), then a two-bit count runs, and READY and HOLD release
// (READY 1, HOLD 0) on the 6th rising CLK edge after PDI falls, 25 to 30 us after release:
//   edge 1: s1 = 1   edge 2: s2 = 1   edges 3, 4, 5: cnt = 1, 2, 3   edge 6: READY = 1, HOLD = 0
// PDI high again at any time restarts it. If PDI falls inside s1's aperture at an edge, s1 takes it
// at that edge or the next (s2 waits out a metastable s1): READY then comes 25 or 30 us after the
// fall, still inside the window. s1 is the only flop whose D changes as PDI falls.
//
// No lock-up: the macro has no power-on reset (PD must be high while the supplies ramp), so every
// one of the 64 states must lead somewhere safe. With PDI high every state goes to the reset state at
// once. With PDI low each bit only moves towards the terminal count: s1 is set on the next edge, s2
// follows s1, the count only clears while s2 is low and otherwise counts up and saturates at 3, and
// READY is sticky (it only leaves 1 through PDI). So from any state, including illegal ones such as
// READY = HOLD = 1 or a count running while s2 is low, the terminal count (READY 1, HOLD 0) is
// reached by the 6th edge and kept; HOLD is complementary to READY from the first edge on.
//
// Six flops. HOLD and READY each come straight from their own flop (no logic after them, no glitch);
// the kit has no flop set by a reset pin, so synthesis takes HOLD from the Q_N pin of a reset flop.
module vp_seq (
    input  logic CLK,   // 200 kHz clock
    input  logic PDI,   // buffered power-down, 1 = sleep, asynchronous
    output logic HOLD,  // 1 = hold the analog paths in reset and the divider cleared
    output logic READY  // 1 = awake and settled
);
    logic       s1, s2;   // reset synchroniser: asynchronous assert, synchronous release
    logic [1:0] cnt;      // clocks counted after s2 rose, saturating at 3
    logic       ready_q;  // drives READY
    logic       hold_q;   // drives HOLD

    // The terminal count: READY is sticky once reached, until PDI.
    logic ready_d;
    assign ready_d = ready_q | (s2 & (cnt == 2'd3));

    always_ff @(posedge CLK or posedge PDI) begin
        if (PDI) begin
            s1      <= 1'b0;
            s2      <= 1'b0;
            cnt     <= 2'd0;
            ready_q <= 1'b0;
            hold_q  <= 1'b1;
        end else begin
            s1      <= ~PDI;     // = 1 out of reset; uses the RESET_B net, so no tie cell
            s2      <= s1;
            if (!s2)              cnt <= 2'd0;
            else if (cnt != 2'd3) cnt <= cnt + 2'd1;
            ready_q <= ready_d;
            hold_q  <= ~ready_d;
        end
    end

    assign READY = ready_q;
    assign HOLD  = hold_q;
endmodule
