# Whole circuit: path A's state grows at tt and ss_cold

## Failure
The impulse bench (207 clocks, drawn paths extracted, sequencer co-simulated, the gate-delay
clock generator, ngspice's defaults from 40 us, 50 ns largest step) reads each path's
differential state OUT_P - OUT_N at the end of its active clocks. Path A's grows:

| corner | radius_a | radius_b | loss_drift_a | run |
|---|---|---|---|---|
| tt | 1.000308 | 1.000001 | 2.5e-4 | impulse bench, `signoff run` |
| ss_cold | 1.000231 | 0.999948 | 4.9e-5 | the same |
| ff_hot | 0.997936 | 0.997413 | -3.6e-3 | the same |

Over 200 clocks at tt path A's D goes from -0.398 V to -0.423 V, with no sign change. The
mismatch bench (64 clocks, tt, CI) reads radius_a 1.00014 to 1.00054 on all 20 seeds, radius_b
0.99969 to 1.00017. The first circuit's 64-clock records
(RC clock generator, schematic paths, the configuration's options throughout) read both paths
decaying at tt, 0.99976 and 0.99977 a clock.

## What was looked at
- The drawn path alone (path_step, vp_path.toml's bench, the configuration's options, four
  steps after a 0.2 V step at tt) loses 5.6e-4 a step with this clock generator and 5.4e-4 with
  the RC one: the path and its phases alone do not grow.
- The gap from CI opening to RST closing (UA, UB) doubled (lp 4u to 8u): radius_a 1.000360
  against 1.000357 (mismatch deck, tt, no mismatch drawn), so that overlap is not the cause;
  the slower stage also took the last edge to 39.4 ns after its CLK edge at tt.
- Whether the defaults themselves make the growth is the tolerance study's question: its tight
  arm (the configuration's options throughout, 64 clocks, tt) is in README, "Simulation time".

## Status
Mended in the layout: the RN spine ran beside VIN, and the edge was sampled by the other path
(vin-coupling-drawn-path.md). The clock generator and the options were not the cause.
