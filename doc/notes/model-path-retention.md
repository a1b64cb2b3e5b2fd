# Path retention for the model: a short run, and a loss that is not one number

## Failure
The model takes g_p and mu_p from the path bench (one vp_path clocked by vp_clkgen). As written,
benches/path.sp runs four 553 us transients one after the other, about 2 h of CPU a corner, which
is too long for a bench that runs at every corner. Its formula reads mu from two samples of the
same run, D(50) against D(-1), which holds only for an even count of clocks on this circuit.

## What the runs show
We ran benches/path_retention.sp (the circuit of benches/path.sp) at tt with u = +0.2, -0.2 and 0 V
and 30 of A's active clocks of hold, three runs side by side (schematic; run folder
build/model_study/s30, about 2 650 s of CPU each with the machine loaded).

- The run with u = 0 is not flat. D = OUT_P - OUT_N toggles by 0.57 mV between A's clocks with
  c = + and c = -, and drifts by 27 uV over the 30 clocks. A line through every sample must
  subtract that run: taken against D(-1) alone, the line over 8 clocks read 4.6e-4 for
  u = +0.2 V and 2.5e-4 for u = -0.2 V, and 3.50e-4 and 3.64e-4 with the u = 0 run subtracted.
  The old two-point formula escapes the toggle only when the count is even (3.65e-4 and 3.58e-4
  over 8 clocks).
- The loss of the held step alternates with the read sign: about 2.3e-4 in a clock whose VOUT sits
  below VREF and 4.6e-4 in one whose VOUT sits above it (c y > 0), the same for both polarities.
  An even number of clocks is needed to read their mean.
- The loss grows over the run: the larger one from 4.6e-4 to 6.2e-4 and the smaller from 2.3e-4
  to 2.8e-4 over the 30 clocks, levelling off with a time constant of some 20 clocks. The
  common-mode loop settles with about that time constant (5 % a step), but the pair's common mode
  was not recorded, so the cause is not confirmed.

The line through ln D (the step less the u = 0 run) over the first N clocks, u = +0.2 V:

| N | 2 | 4 | 6 | 8 | 10 | 12 | 20 | 30 |
|---|---|---|---|---|---|---|---|---|
| mu, 1e-4 | 3.24 | 3.36 | 3.44 | 3.50 | 3.56 | 3.61 | 3.77 | 3.94 |

The gain g is 0.99931 for both polarities whatever N.

## Fix
The model bench runs three path runs (u = +0.2, -0.2 and 0 V, the impulse's own level and the
baseline) in their own folders, one thread each, side by side. Each holds 8 of A's active clocks,
reads D less the u = 0 run, and fits one line through ln D. That is 132.5 us of circuit and about 10
minutes of CPU a run at tt and ff_hot, and about 13 at ss_cold, on a loaded machine. The sampling
edges of both paths (RST falling against the CLK source's 50 % point) are read in the same runs. The
runs at +-0.05 V stay with the path bench's own row. The model then takes the loss at 0.2 V for
every level, which matters where the impulse decays far within its fit (ff_hot).

## Open
No short run reads mu within a few percent while the loss still grows: 8 clocks read 11 % under
30 clocks, worth about 0.9 dB of peak gain, and the transistors' impulse is fitted over 59 clocks
(64-clock record) or 200 (impulse bench). Either the cause of the growth is removed or the path
bench starts its step once the path has settled, which costs the same circuit time as the hold.
The model keeps one mu per polarity and level (the mean over the read signs); a loss that depends
on c y is not modelled.
