# whole circuit: a 200-clock run takes hours (review R13)

**Failure.** The architecture plans about 30 whole-circuit runs of 220 clocks a CI run, which fits
30 minutes on 8 cores only if one run takes 4 minutes or less. Measured here (signoff sim, tt, one
ngspice thread): the whole macro simulates at about 7.6 s of CPU per us of circuit time (100 us in
756 s, 31 000 time points, 96 500 Newton iterations), so one 220-clock transient takes about 2.3 h
and the impulse bench (two of them) about 4.6 h. Profiles of parts (rusage all): the clock generator
alone about 1.1 s/us, one path with ideal phases about 0.1 s/us, the sequencer alone about 0.5 s/us;
about 15 us a PSP device evaluation and 6 to 7 iterations a time point.

**Cause.** Each Newton iteration evaluates all of about 550 PSP MOS devices, and the logic's edges
(non-overlap phases, flops, the sequencer's kit cells) set the time steps; trtol=1, needed against
wrong flop states and "timestep too small", triples the time points.

**Fix so far.** The first clock generator (650 MOS, 18 min for 78 us alone) was replaced by one of
about 250 (clkgen-first-design.md), and CI runs only the benches that fit (block benches, the
sequencer, powerdown). The impulse, tone and wakeup benches are in benches/whole.toml, run by hand
(make whole BENCH=...), and their rows stand in signoff/pending with recorded figures.

**Tried since (review V1).** The sequencer's clock now stops once READY is high, the VREF filter is
one rhigh, and the long decks use KLU. Time points a clock, counted after READY at tt on the
record deck: about 1 300 under the configuration's options, as before, and about 630 with reltol
and vntol at ngspice's defaults. Of those 630, about a third fall within 10 ns of a CLK edge and
about a fifth 100 to 300 ns after the rising edge, where the delay cells' output stages cross over
on their slow RC ramps (the nodes that moved most in those steps); a point costs about 26 ms (4.6 Newton
iterations of about 5.6 ms, every PSP device evaluated each time, as ngspice's OSDI devices are
never bypassed). The relaxed options stop with "timestep too small" (long-run-options.md), so a
200-clock run still takes about 3 h.

**Since.** The sequencer has five flops in place of six (194 MOS in place of 228). A PSP
evaluation, timed by wrapping the kit's OSDI eval function (12 us of the macro at ss_cold from
power-up), costs 8.5 to 11 us, about two thirds of the CPU time; the kit's Verilog-A recompiled
here (generic and x86-64-v3 targets) was no faster. The cause of the "timestep too small" stops is
known (newton-overshoot-stack-nodes.md), but no looser set of options ran 200 clocks through
(long-run-options.md). The tone bench's runs at tt took 10 to 12 s a us with two to six
whole-circuit runs side by side, so a 201-clock run is about 3 h.

**Open.** Fewer devices and fewer logic edges a clock in the run (the time points gather at the
logic's edges, above), and a way past the missing Newton limiting that would let the options
relax.
