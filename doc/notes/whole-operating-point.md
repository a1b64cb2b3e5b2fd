# whole circuit: no operating point, then "timestep too small" at CLK

**Failure.** The first whole-circuit decks (impulse, tone) started with every supply at its corner
voltage and PD high. ngspice's operating point failed (gmin and source stepping both), and so did
its transient fallback, with "timestep too small ... trouble with node clk" at the initial time
point; each block alone found its operating point (op decks of vp_pdrx + vp_bias + vp_ota,
vp_seq, the clock generator of the time). With the operating point passed, runs still stopped
with "timestep too small" at node clk some tens of us in, at a CLK edge.

**Cause.** Many latches (the clock generator's flops, the sequencer's kit flops) give the DC
problem several solutions, and with ngspice's default truncation-error control a step may
straddle a clock edge (doc/notes/seq-ngspice-timestep.md).

**Fix.** Every whole-circuit deck ramps VDDA and VDDD from 0 in 2 us with PD high, as the datasheet
asks of the user (the macro has no power-on reset), so the operating point is the all-zero state
and PD resets every flop while the supplies rise; and [spice] options carry trtol=1 vntol=1e-5
chgtol=1e-15 with rshunt=1e13. A 100 us run of the whole circuit at tt then completed, with READY at
37.5 us, the 6th rising edge after PD fell at 10 us (scratch deck with the impulse bench's stimulus,
run by signoff sim; 756 s of analysis).

**Still noted.** signoff notes for the powerdown bench that "an operating point converged only by
ngspice's transient fallback": with every source at zero at t = 0 the DC solution is the all-zero
state, which the fallback reaches; the latches are then set by PD while the supplies ramp, not left
to the solver.
