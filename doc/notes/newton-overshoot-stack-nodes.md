# "Timestep too small": Newton overshoot on the logic's stack nodes

## Failure
Whole-circuit runs under any set of options looser than the configuration's stop with "timestep
too small ... trouble with node clk" (or pd, vin: the first node of the deck), at a time that moves
with every small change of the deck (long-run-options.md). A short case that stops every time:
the macro at ss_cold under ngspice's default tolerances (gear, rshunt kept) stops at 0.90 us, while
the supplies ramp.

## What was run
- `set ngdebug`: every attempt after the first failed one reports "non-convergence, node clk is
  nan": the whole solution vector is NaN, so the node named is only the first one.
- A shim preloaded into ngspice (LD_PRELOAD; not kept in the project) that wraps the eval function
  of each OSDI model that ngspice loads from the kit (psp103, r3_cmc) and prints the instances
  whose terminal voltages leave +-3 V or whose residuals are not finite. On the ss_cold case:
  1. At 0.85 us (VDD at 0.5 V) the stack node of a NAND2 in the clock generator (XB5, both NMOS
     nearly off) takes a Newton iterate of 7.96 V, then creeps back by about 15 % an iteration
     (6.65, 5.68, 4.90, 4.22, 3.54 V) until the ten iterations of a time step run out.
  2. ngspice cuts the step and starts again from the last iterate, not from the last accepted
     point. The next iterates put the C2MOS stack nodes of the counter's flops at -24 to +19 V,
     then nodes at 1e7 V, where PSP's residuals are NaN; from there every attempt is NaN down to a
     step of 6e-20 s.
  The same shim on a run at tt after READY (reltol 1e-3, chgtol 1e-14) shows NAND2 stack nodes of
  the phase gates at -11 V within a step, which that time converged. On a run at ss_cold that was
  relaxed after READY (reltol 1e-4, chgtol 1e-14, trtol 7) and stopped at 92.62 us, 120 ns after a
  rising CLK edge: the outputs of path B's phase NANDs (XB1, XB3, XA1) at -6.3 V and the gates
  behind them at 7.6 to 13 V in one iteration, then path A's reset switches and an OTA's inner
  nodes at -12 V, then NaN.

## Cause
The kit's MOS model is PSP compiled by OpenVAF and has no Newton limiting in ngspice (no $limit),
unlike ngspice's built-in MOS models. A node between two transistors that are both off holds a few
0.1 fF and sees pA of conductance, and a gate's output holds 1 to 3 fF, so when a time step spans
the start of a logic edge the linearised step there is volts. In a time step h a node of capacitance C offers C/h to the linearised system: 2 fF at the
50 ns largest step is 40 nS, so a gate that starts to switch inside that step, with about 1 uA,
puts its output some 25 V away in the first iterate; at a 1 ns step the same error is 0.5 V. The
steps grow to the largest step between CLK edges, and the RC-delayed edges of the non-overlap
generator (about 100 ns after each CLK edge) come without a breakpoint, which is where the relaxed
runs stopped. The configuration's options (reltol 1e-4, trtol 1, chgtol 1e-15)
keep every step at an edge small enough that this stays small; every looser set tried stopped
sooner or later, and the retry from the last iterate turns one bad iterate into a dead run.

## Tried (ss_cold power-up case, 3 us, defaults unless said)
| change | result |
|---|---|
| cshunt 0.2, 0.5, 1, 2 fF | ran, stopped, stopped, ran: no cure |
| gmin 1e-10 | stopped |
| maxord 1 | stopped |
| largest step 20 ns / 10 ns / 5 ns | stopped / ran / ran |
| chgtol 1e-15, or reltol 1e-4, or trtol 1 | ran |
| CLK drawn with a point every 1 ns for 50 ns and every 4 ns for 450 ns after each edge (whole runs, 30 clocks) | ran at tt, ss_cold, ff_hot after a tight wake-up, but at 1 570 points a clock, more than the configuration's 1 390 |
| PSP recompiled from the kit's Verilog-A (generic, x86-64-v3) | 8.5 to 9.5 us an evaluation against 8.5 for the kit's: no gain |

A PSP evaluation costs about 9 us and a time point of the macro about 4.6 iterations over some
600 MOS, so the time points, not the solver, set the run time.

## Fix
See long-run-options.md: the long benches keep the configuration's options through power-up and
wake-up and relax them only after READY.
