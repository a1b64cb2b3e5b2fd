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

## Status
Not mended. The decks keep ngspice's defaults after 40 us, and the rows that the three runs feed
stand in signoff/pending with this cause. The runs are deterministic: seed 2 stopped at the same
127.503 us in the sign-off and in two reruns by hand. Next: find the node or device whose Newton
iteration fails (the kit's MOS model has no Newton limiting), or take reltol 1e-4 only around the
rising CLK edges.
