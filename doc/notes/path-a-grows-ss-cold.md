# whole circuit: path A grows at ss_cold

**Failure.** The 64-clock impulse record at ss_cold (README, "Recorded runs"; schematic) reads
path A's radius as 1.00052 from its own samples: its response grows by about 0.1 % an active clock.
Path B reads 0.99990, and the joint fit of both paths 0.99988, inside the row's band: a single fit
over both paths would have passed it (the second review's case 1; measure.py now prints the path
outside the unit circle as the worse one). At tt the paths read 0.99894 (A) and 0.99980 (B), at
ff_hot 0.99767 and 0.99753.

**Cause.** Not found yet. What was looked at: charge injection of the long Ci hold switch (0.15/2.5
um) depends on y and would act as gain above one; but a single path driven by ideal phase sources
at ss_cold (a scratch deck, not kept) lost about 0.05 % a step with that switch and with a
0.15/0.13 one alike, so the growth needs the whole circuit: path A's own phases from vp_clkgen
(its gates differ from B's by an inverter; the RC gaps are 149 to 175 ns at ss_cold), or a
coupling between the paths (VIN through its 10 kOhm, the VREF charge branch, VOUT).

**Fix.** None yet; it stands in signoff/pending under pole_radius. Next: the path bench
(benches/path.sp) at ss_cold with vp_clkgen, per polarity, then the same with path B's phases.
