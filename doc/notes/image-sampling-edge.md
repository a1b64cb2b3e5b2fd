# Image bench: the SP/SN lines of the two paths fall 3 to 39 ns apart

**Failure.** The image bench's deck (benches/image_paths.sp, both paths with the real clock
generator, schematic, tt) first took each path's sampling instant at the fall of its SP or SN line.
Without mismatch, path A's line falls 93.9 ns after the CLK edge and path B's 113.3 ns after it (run
by hand through benches/whole.sh, build/image_try). Over the 20 seeds at tt (signoff sim
benches/whole.toml image --corner tt --samples 20, build/image_tt_s20) B's line falls 2.6 to 38.8 ns
after A's, against the architecture's 10 ns skew budget. Given to the model as delta with the gains
of that run, the worst seed (13) reads an image of -45.2 dBc.

**Cause.** SP and SN are SM gated by the sign, and SM comes from the delay taps of the path line Q.
Path A's SM is Q1 and Q2, so it falls with Q1's falling edge. Path B's SM is QB1 and QB2, with QB1 =
not Q1, so it falls with Q1's rising edge one inverter later. The delay cell is an RC ramp into an
inverter whose threshold is not at mid-supply, so the two edges of Q1 are not equally late, and the
cell's mismatch moves them from seed to seed.

**Why the bench reads RST instead.** SP and SN do not set the sample. The input capacitors are
sampled on their bottom plates: when RST falls, the virtual ground floats and the charge on it is
frozen, and the top plate then follows VIN until SP or SN falls about 0.1 us later. VIN moves the
floating bottom plate with it through Cs, so it reaches the stored charge only through the parasitic
capacitance of the floating nodes, a small fraction of Cs (not measured here). The deck therefore
takes delta at the fall of RST (delta_a_ns, delta_b_ns) and prints the SP/SN falls beside it
(top_a_ns, top_b_ns). RST falls 4.3 to 5.6 ns after the CLK edge, and path A's 0.43 to 0.57 ns after
path B's in every seed (same run), which alone is an image of -84 to -82 dBc. The worst seed's image
then comes from the gain difference.

**Open.** The residue of the SP/SN skew (its parasitic share) is not in the model. A ramp on VIN
through each path's sampling edge would give the effective instant directly. A clock generator that
takes both paths' SM from edges of one polarity would remove most of the skew.
