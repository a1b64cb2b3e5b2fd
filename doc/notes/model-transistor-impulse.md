# Model bench: the transistors' impulse stopped at tt

## Failure
The model bench compares the model's peak gain with the transistors' at the same corner, from a
64-clock impulse of the whole circuit (benches/record.sp, pulse 0.2 V and 0, side by side through
benches/whole.sh, the configuration's options). At tt (signoff sim benches/whole.toml model,
schematic, run folder build/model_tt) the pulsed run stopped with "timestep too small" at
162.5 us, a rising CLK edge, after some 30 minutes of CPU, with ngspice naming node CLK. READY
had risen at 37.51 us and the supply current up to then read 14.20 uA. The unpulsed run was
stopped by hand, since its pair was lost, and so no peak_err_db was printed at tt.

## Cause
The same as in long-run-options.md: the kit's MOS model has no Newton limiting in ngspice, a step
across a logic edge throws the solution away, and the stop falls at an edge that moves with any
small change of the netlist. Earlier 64-clock records under these options had run through at all
three corners, so the present netlist stops where the earlier one did not.

## Fix
None here: the bench reports the stop as a failure (whole.sh finds the ngspice error, model.sh
exits non-zero and prints nothing), as a check that can't run must. The block part of the bench
runs alone with `--at transistors=0`, which prints the model's figures and the noise estimate but
no peak_err_db, and that is how it was run at tt, ss_cold and ff_hot.
