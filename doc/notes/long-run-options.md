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
Not found. The node that ngspice names (CLK, PD or VIN) is only the lowest-numbered node that
failed: these pins come first in every deck. Moving one line of the deck, and so the matrix order,
cleared one case, so we take it for a numerical fault of the solve near a logic edge, which then
collapses the step to 1e-19 s. More Newton iterations (itl4 30 or 100) did not clear it.

## Fix
None yet. The long benches keep the configuration's options, at about 1 300 points a clock and
some 3 h for a 200-clock run, so they stay outside CI (benches/whole.toml) and their rows stay
pending. The clock is drawn as ten 1 ns segments in the long decks, which cleared the case at
32.5 us but not the tone's at 182.5 us. First order (maxord 1) cleared the cases it was tried on
but needs about three times the time points, which is slower than the configuration's options.

## Tolerance study
`make tolerance-study` reads 64-clock records under both sets of options. Under the relaxed set
every record stopped before its end (table above), so the study has only its tight half:
at tt, fc 50 000.25 Hz and joint radius 0.99977 (per-path radii not settled,
impulse-fit-near-fs4.md). The relaxed options can't be judged for accuracy until they run through.
