# clkgen: the first design was too slow to simulate in the whole circuit

**Failure.** The first vp_clkgen (seven reset-type master-slave flops built from clocked inverters,
NMOS-discharge delay cells, HOLD carried into the clock by two flops; about 650 sg13g2 MOS) met its
own bench at every corner it was run at (gaps 77 to 100 ns, skew under 0.1 ns, order_errors = 0,
0.30 uA at tt) except power-down current at ff_hot (62 nA against a 40 nA budget). But its bench
took about 18 minutes for 78 us once ngspice's trtol=1 vntol=1e-5 chgtol=1e-15 were needed against
"timestep too small" at its internal clock edges (they were: rshunt=1e13 alone did not clear it),
and the whole circuit with it could not be simulated for 220 clocks in any time CI has. Its bench
also met two check slips on the way (CI rising and SM falling are one step of the schedule, not an
overlap; the check was corrected) and 119 nA of power-down current from gate tunnelling of long
NMOS delay devices whose gates stood high (about 9 nA/um2 for an on sg13_lv_nmos at ff_hot).

**Cause.** Device count and event count: each NR iteration evaluates every PSP device (about 15 us
each here), and every internal edge adds time points.

**Fix.** A second design with the same ports and schedule (netlist/vp_clkgen.spice): a two-flop
Johnson counter whose flops are the two sign lines and whose XOR is the path line (one flop changes
a clock, so no glitch), RC delay cells of rhigh and cap_cmim (no MOS gate area), and static gates;
about 250 MOS. The same bench (benches/clkgen.sp, which checks the schedule clock by clock) prints
order_errors = 0 at tt, ss_cold and ff_hot (signoff sim signoff/veepath.toml clkgen --samples 0).

**Open.** The RC delay follows rhigh's sheet and tc1 and the cap corner, so the gaps spread from
42 ns (ff_hot) to 175 ns (ss_cold) against the 50 to 150 ns budget, and power-down current at
ff_hot is 48 nA against 40 (same run). Both stand in signoff/pending. One SH glitch was met on the
way: SH = C0 & (A active) rose for 1 ns at the edge where A goes idle, before the counter moved;
C1 (C0 delayed by G) in the gate holds it low.

**Later.** The third design (clkgen-gate-delays.md) replaces the RC cells with gate delays.
