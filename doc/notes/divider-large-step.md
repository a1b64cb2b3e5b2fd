# Divider: a toggle lost across a 250 ns step

## Failure
The impulse bench with the gate-delay clock generator (vp_clkgen, third design), ngspice's
default tolerances from 40 us and a 250 ns largest step, ran all 207 clocks at tt, ss_cold and
ff_hot, but its paths did not alternate: the same path was active in two clocks running, once at
tt (clock 6), twice at ss_cold (clocks 102 and 195) and once at ff_hot (clock 118). Each time the
divider's Q kept its level over a rising CLK edge, so one path missed its sample and its read.
The clkgen bench, 8 clocks under the same options, had shown no such error.

## Cause
A short run at tt (24 clocks) with the divider's nodes saved shows the master latch itself
flipping: across the rising edge at 67.5 us, MB fell from 1.2 V to 0 while C0B had already shut
the master's input, and Q stayed high. Nothing in the circuit drives MB low there; the solver
landed the bistable latch in its other state in a step that spanned most of the 10 ns CLK ramp.
The same deck with a 50 ns largest step puts six points in that ramp and Q toggles.

## Fix
The whole-circuit decks take a 50 ns largest step (as the first circuit's did). Runs at tt, 24
clocks after READY, ngspice's defaults from 40 us:

| loose options | largest step | clocks with the wrong path | time points after 40 us |
|---|---|---|---|
| reltol 1e-3, trtol 7, vntol 1e-6, chgtol 1e-14 | 250 ns | clock 6 | 3 551 |
| the same with trtol 1 | 250 ns | none | 7 695 |
| the same with chgtol 1e-15 | 250 ns | clock 6, then "timestep too small" at 137.5 us | |
| reltol 1e-3, trtol 7, vntol 1e-6, chgtol 1e-14 | 50 ns | none | 5 205 |

With the 50 ns step the full 207 clocks ran at tt and ff_hot with the paths alternating in every
clock (about 220 time points a clock after 40 us, 1 116 and 1 094 s of ngspice's analysis time
with six runs side by side).
