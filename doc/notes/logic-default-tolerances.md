# Logic at ngspice's default tolerances (review V2)

## Failure
The first clock generator's flops (vpcg_dffr, transmission gates clocked by C0B and, one inverter
later, C0I) were transparent from D to Q for one inverter delay at every rising edge. Whether the
Johnson counter raced through that window depended on how finely ngspice integrated it: the clkgen
bench read 72 order errors with ngspice's default step control and none with trtol = 1.

## Cause
ngspice's truncation-error control counts a charge only above chgtol, 10 fC by default. A node of
minimum logic holds 1 to 3 fC, so at the default chgtol no logic edge limits the step: we saw four
inverters in a row switch inside one 4 ns step, and in the whole macro a kit flop of the sequencer
flip with no clock edge, and s1 and s2 set on the same CKS edge (READY at 22.5 us, not 37.5 us).
A gate or flop is then solved as if it had no delay, and a flop with a D-to-Q window races.

## Fix
- vpcg_dffr is now a clocked-inverter (C2MOS) master-slave flop. Master and slave meet at one node,
  so while CK and CKB are both low, or both high, every clocked stage can only pull one way and D
  can't reach Q. Reset acts on the keepers' gates, so Q stays 0 when HR falls at either clock level.
- Every net of the clock generator and the sequencer carries its estimated wire load (1 to 3 fF in
  the clock generator, 2 fF a sequencer net, 10 fF a phase line to the paths).
- The sequencer's clock CKS stops once READY is high, so the kit's flops stay still in the
  resonator's runs.

## What was run (schematic)
Scratch decks built from the benches' own netlists, runs side by side on one machine; the clkgen
bench at its 5 ns largest step.

| run | options | result |
|---|---|---|
| clkgen bench, new flops, tt, ss_cold, ff_hot | the configuration's (reltol 1e-4, trtol 1, vntol 1e-5, chgtol 1e-15) | order_errors = 0 at each |
| same, tt | gear, reltol 1e-3, trtol 1, chgtol 1e-15 | order_errors = 0, the same gaps |
| same, tt | ngspice's defaults (gear or trap) | 100 to 161 order errors, or "timestep too small" |
| same, tt, 10 fF on every clock-generator net | ngspice's defaults, gear or trap | order_errors = 0 |
| same, tt, 3 or 5 fF on every net | ngspice's defaults | 30 to 93 order errors |
| whole macro to 80 us, tt, 10 fF on every clock-generator and sequencer net | ngspice's defaults | READY at 22.5 us, then "timestep too small" |
| whole macro, tt, estimated loads | gear, reltol 1e-3, trtol 1, chgtol 1e-15 | READY at 37.5 us, a 137.5-us run to its end |

So our own logic counts right at the default tolerances once its nets hold more than chgtol, but
the kit's cells can't be given that: their inner nodes hold a few fC. Every deck with the
sequencer in it keeps chgtol = 1e-15 and trtol = 1, and the netlists keep their estimated wire
loads (1 to 3 fF), not 10 fF. Relaxing reltol and vntol for the long benches failed in another way
(long-run-options.md).
