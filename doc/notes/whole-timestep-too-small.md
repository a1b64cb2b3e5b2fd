# Whole circuit: "timestep too small" under ngspice's defaults, after VIN was shielded

## Failure
With VIN shielded in the drawn path (vin-coupling-drawn-path.md), three whole-circuit runs of
`signoff run signoff/veepath.toml` (working tree, 3 609 s) stopped with "Timestep too small ...
cause unrecorded", each 3 ns after a rising CLK edge, at tt and under ngspice's defaults (from
40 us on):

| run | stopped at | clock edge n |
|---|---|---|
| impulse bench, 207 clocks | 787.503 us | 150 |
| mismatch bench, seed 2 | 127.503 us | 18 |
| mismatch bench, seed 9 | 167.504 us | 26 |

All three edges start a clock with n mod 4 = 2. The other 21 whole-circuit runs of that sign-off
(impulse at ss_cold and ff_hot, 18 seeds, tone, tone45, the wakeup bench's 12) ran through, and
the previous extraction ran every one of them through in CI. The step fell to 6e-20 s, so Newton
found no solution from the last accepted point even for a step of nothing. That point is
unremarkable: we wrote every node of seed 2's run at the stop (build/lead/dbg_s2), and only the
CLK input, its buffer and the next stage's switch gate move in the last step.

## What was tried
Seed 2's run folder, rerun by hand with other options after 40 us (the configuration's options
before it):

| options after 40 us | result | points, iterations after 40 us (64 clocks) |
|---|---|---|
| reltol 1e-3, trtol 7, vntol 1e-6, chgtol 1e-14 (ngspice's defaults) | stops at 127.503 us, as in the bench | 14 176, 63 037 (seed 1, ran through) |
| the same with itl4 = 100 | stops at 127.503 us | |
| the same with chgtol 1e-15 | stops at 207.503 us (edge 34) | |
| reltol 3e-4, trtol 7, vntol 1e-6, chgtol 1e-15 | stops at 217.503 us (edge 36) | |
| reltol 1e-4, trtol 7, vntol 1e-6, chgtol 1e-15 | runs through (seeds 2 and 9) | 44 034, 186 636 |
| reltol 1e-4, trtol 7, vntol 1e-5, chgtol 1e-15 | runs through (seed 2) | 44 010, 183 941 |
| ngspice's defaults, the next stage's switch gate through 1 kOhm | stops at 67.51 us (edge 6), and so do seed 9 and the impulse run | |
| ngspice's defaults, the next stage opening 100 ns before the rising edge | stops at 127.503 us; the impulse run too | |
| ngspice's defaults, no next stage on VOUT | runs through (64 clocks) | 14 094, 62 220 |

With reltol at 1e-4 the runs end and read the same radii as the bench's other seeds (seed 2:
0.99958 and 0.99936, seed 9: 0.99962 and 0.99961), but they take three times the points and
iterations of the defaults: the whole-circuit benches would need about 110 minutes of CI on
8 cores, and the tone runs would pass their 60-minute limit. The next stage's switch changes where
a run stops but does not cause it: with the switch already open at the edge, seed 2 still stops at
127.503 us, and without the next stage the same run ends.

## Cause
Seed 2's deck (20 clocks), rerun by hand in build/lead:

- With `set ngdebug` from 40 us (dbg2), each attempt after 127.503 us reports "non-convergence,
  node clk is nan": the whole solution is NaN from the first retry on, and ngspice retries from
  the last iterate, not from the last accepted point (newton-overshoot-stack-nodes.md). The last
  accepted steps were 1 ns and 2 ns after the edge's breakpoint.
- Without KLU (nk_s2, nk_s9, nk_imp) seed 2 stops at the same 127.503 us, and the impulse run at
  807.503 us, again an edge with n mod 4 = 2. The linear solver is not the cause.
- A shim preloaded into ngspice (LD_PRELOAD, as in newton-overshoot-stack-nodes.md; not kept)
  printed every PSP instance whose terminals left -2 to 3.2 V or whose residuals were not finite
  (sh_s2). In the 4 ns step from 127.503 to 127.507 us, while CLK crosses the logic threshold, the
  Newton iterates of the divider's Q (the slave latch XSI/XSK, falling at edges with n mod 4 = 2)
  go 1.2, 2.1, 1.4, then -18.5 V; its stack node follows to 12 V and -8 500 V, and within a few
  iterations the latch's nodes are at 1e7 to 1e10 V, where PSP's residuals are NaN.
- gdb with the SSE invalid-operation trap enabled (fs_s2) agrees: the first NaN is a square root of
  a negative number inside PSP in four devices of the divider's master latch (XMK, XMI), after
  which every device evaluates NaN.

So the run dies from one Newton step across the divider's edge. Q falls at the edges with
n mod 4 = 2 and rises at the others, where no run stopped. The step control reached 4 ns there
because the bench's CLK ramp (10 ns, the specification's) has corners only at its ends: 1 ns
after the first, then 2, then 4 ns.

## Tight options about each rising edge
The configuration's options from 2 ns before to 40 ns after each rising CLK edge, the defaults
between (stop, option, resume twice a clock; w_s2), ran seed 2 through, but at 1 550 time points
and 6 100 iterations a clock after 40 us, which is what the tight options cost throughout: the
points are spent at the edges, so a window saves nothing.

## Fix
Each whole-circuit deck has a voltage source on a node of its own (VBRK, 1 MOhm to ground) whose
PULSE has corners 3 and 7 ns into every CLK edge. ngspice restarts its step at each corner, at
a tenth of the time to the next breakpoint, so the logic's switching, about 5 ns into the edge at
tt, no longer falls inside one 4 ns step. CLK itself and the options are unchanged.

| run (build/lead), defaults after 40 us | without VBRK | with VBRK | time points, iterations a clock after 40 us |
|---|---|---|---|
| mismatch deck, seed 2, 20 clocks (b_s2) | stops at 127.503 us | runs through | 240, 946 |
| mismatch deck, seed 9, 64 clocks (b_s9) | stops at 167.504 us | runs through, radii 0.99962 / 0.99961 | 236, 927 |
| impulse deck, tt, 207 clocks (b_tt) | stops at 787.503 us | runs through, radii 0.99969 / 0.99950, 14.0 uA | 242, 958 |

Without VBRK the runs that ran through took 221 points and 985 iterations a clock, so the corners
cost 7 to 10 % more points and no more iterations. Seed 9's radii equal those of its rerun with
reltol 1e-4. The architecture's "no extra breakpoints" came from a point every 2 ns over 40 ns of
each edge, which cost 22 % and was tried against the RC-delayed edges; two corners an edge, where
the logic switches, are what this failure needed.

## Status
Mended in benches/impulse.inc, benches/tone.inc and benches/wakeup.sp. The tolerance study's
table (README) was run before VBRK was added.
