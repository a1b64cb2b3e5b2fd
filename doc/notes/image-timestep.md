# Image bench: seed 4 stopped with "timestep too small"

**Failure.** With the step moved to clocks 6 and 7 (image-step-offset.md), the deck runs to 77.4 us.
Under a 50 ns largest step, seed 4 at tt stopped at 62.5 us, a rising CLK edge, with "Timestep too
small ... trouble with node clk" (signoff sim benches/whole.toml image --corner tt --samples 6,
build/image_tt_s6). whole.sh reported the failed run and the bench exited non-zero, so signoff
printed the row as not measured. Seeds 1, 2, 3, 5 and 6 ran through in the same run, and so did
all 20 seeds of the earlier, 58 us deck.

**Cause.** The kit's OSDI MOS model has no Newton limiting, so an iterate can overshoot at a logic
node and the step is cut until ngspice gives up (newton-overshoot-stack-nodes.md). Whether a given
run meets it depends on the time points it happens to take, so it moves with the seed.

**Fix.** The deck's largest step is 45 ns. Seeds 1 to 6 at tt ran through with it (by hand through
benches/whole.sh with each seed's header from build/image_tt_s6, build/image_work/t45_*), and seed
1 reads the same figures as under 50 ns (gain_diff 0.000140325 against 0.00014048, image_dbc
-79.467 against -79.462 dBc). Seeds 7 to 20 have not been run with it.
