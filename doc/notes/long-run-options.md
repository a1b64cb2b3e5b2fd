# Options of the long whole-circuit benches

## Failure
The configuration's options (gear, reltol 1e-4, trtol 1, vntol 1e-5, chgtol 1e-15) cost about
1 300 time points a clock in the whole macro, so a 200-clock transient takes about 3 h (review
V1). With reltol and vntol at ngspice's defaults the macro needs about 630 points a clock, but its
runs stopped with "timestep too small" at a CLK edge, at a time that moved with every small change
of the options or the netlist:

| run (tt, schematic) | options beside the configuration's | stopped at |
|---|---|---|
| record, 64 clocks, pulse 0 and 0.2 V | reltol 1e-3, vntol 1e-6 | 32.5 us, both |
| same, CLK drawn as 1 ns segments | same | not stopped by 34 us; tone run at 182.5 us |
| tone bench, tone and idle | reltol 3e-4, vntol 1e-6 | tone at 87.5 us |
| same | trap, reltol 1e-3, vntol 1e-5 | idle at 62.5 us |
| record to 34 us | reltol 1e-3, vntol 1e-6, maxord 1 | not stopped |
| tone bench, tone and idle | reltol 1e-3, vntol 1e-6, maxord 1 | not stopped by 87 us, at 18 s a us |
| same, netlist lines in another order | reltol 1e-3, vntol 1e-6 | not stopped |
| records at tt, ss_cold, ff_hot, 64 clocks, six runs | the configuration's options | none stopped |

## Cause
Newton overshoot at logic nodes with no limiting in the kit's OSDI MOS model, then retries from a
diverged iterate: newton-overshoot-stack-nodes.md. The node that ngspice names (CLK, PD or VIN) is
only the first node of a solution that is NaN everywhere.

## Relaxed after READY
The configuration's options up to 45 us (READY at 37.5 us), then looser ones set with `stop`,
`option` and `resume` in the deck's .control (ngspice takes the new options on resume). Schematic,
scratch decks from the record bench, runs side by side; accuracy against the configuration's
options over 12 clocks at tt (SH, RD and the counter's edges; VOUT at the sampling instants):

| options after READY (gear, rshunt kept) | points a clock | accuracy, 12 clocks at tt | long runs |
|---|---|---|---|
| configuration's (reltol 1e-4, vntol 1e-5, chgtol 1e-15, trtol 1) | 1 387 | reference | the records ran through; the tone bench's idle run stopped at 107.5 us (tt) |
| reltol 1e-4, chgtol 1e-14, trtol 7 | 491 | edges within 0.64 ns, VOUT within 0.04 mV | stopped at 182.60 us (tt) and 92.62 us (ss_cold) |
| reltol 3e-4, chgtol 1e-15, trtol 7 | 580 | edges within 0.28 ns, VOUT within 0.07 mV | not run further |
| reltol 1e-4, chgtol 1e-15, trtol 7 | 786 | - | stopped at 87.5 us (tt) |
| reltol 1e-4, chgtol 1e-14, trtol 1 | 817 | - | stopped at 62.5 us (tt) |
| reltol 2e-4, chgtol 1e-14, trtol 7 | 435 | - | stopped at 77.5 us (tt) |
| ngspice's defaults, from power-up | 249 | the counter stops after 2 clocks (VOUT frozen) | - |
| ngspice's defaults, CLK drawn with a point every 1 ns for 50 ns and 4 ns for 450 ns after each edge | 1 570 | - | 30 clocks ran at tt, ss_cold, ff_hot |

No looser set ran a 200-clock bench through, and the one that ran (the drawn CLK) costs more
points than the configuration's.

## Fix
None yet. The long benches keep the configuration's options, at about 1 300 points a clock and
some 3 h for a 200-clock run with eight runs side by side, so they stay outside CI
(benches/whole.toml) and their rows stay pending. Even these options are not immune: the idle run
of the tone bench at tt stopped with "timestep too small" at 107.5 us (a rising CLK edge), where
some 4 000 us of earlier whole-circuit runs under them had run through. A run is deterministic, so
the same deck stops at the same point again; its rerun here drew the largest step as 45 ns in
place of 50 ns. The clock is drawn as ten 1 ns segments in the long decks, which cleared the case at
32.5 us but not the tone's at 182.5 us. The impulse bench at tt (`make whole BENCH=impulse
CORNER=tt`, the clock from benches/clock.inc) stopped the same way in its pulsed run at 222.5 us, a
rising CLK edge, under the configuration's options; its unpulsed run had passed 262 us when it was
stopped by hand. First order (maxord 1) cleared the cases it was tried on
but needs about three times the time points, which is slower than the configuration's options.

## Tolerance study
`make tolerance-study` reads 64-clock records under both sets of options. Under the relaxed set
every record stopped before its end (table above), so the study has only its tight half:
at tt, fc 50 000.25 Hz and joint radius 0.99977 (per-path radii not settled,
impulse-fit-near-fs4.md). The relaxed options can't be judged for accuracy until they run through.
