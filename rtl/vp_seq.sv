// Wake-up sequencer of Veepath: READY and HOLD release on the 6th rising CLK edge after PDI falls.

// PDI resets every flop at once (READY 0, HOLD 1); its release is synchronised in s1 and s2, then
// cnt counts to 3. PD must be high while the supplies ramp, as there is no power-on reset, and no
// state locks up: with PDI low every bit only moves towards the terminal count, which READY keeps.
module vp_seq (
    input  logic CLK,   // 200 kHz clock
    input  logic PDI,   // buffered power-down, 1 = sleep, asynchronous
    output logic HOLD,  // 1 = hold the analog paths in reset and the divider cleared
    output logic READY  // 1 = awake and settled
);
    logic       s1, s2;   // reset synchroniser: asynchronous assert, synchronous release
    logic [1:0] cnt;      // clocks counted after s2 rose, saturating at 3
    logic       ready_q;  // drives READY, and HOLD through one inverter

    // The terminal count: READY is sticky once reached, until PDI.
    logic ready_d;
    assign ready_d = ready_q | (s2 & (cnt == 2'd3));

    always_ff @(posedge CLK or posedge PDI) begin
        if (PDI) begin
            s1      <= 1'b0;
            s2      <= 1'b0;
            cnt     <= 2'd0;
            ready_q <= 1'b0;
        end else begin
            s1      <= ~PDI;     // = 1 out of reset; uses the RESET_B net, so no tie cell
            s2      <= s1;
            if (!s2)              cnt <= 2'd0;
            else if (cnt != 2'd3) cnt <= cnt + 2'd1;
            ready_q <= ready_d;
        end
    end

    assign READY = ready_q;
    assign HOLD  = ~ready_q;  // an inverter on a flop's output: no glitch
endmodule
