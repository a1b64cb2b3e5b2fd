# Image bench: a path's step read against the clock before it carries an offset

**Failure.** The first image deck read each path's gain as the path bench does, from one step
against the path's previous active clock: g = (D(0) - D(-1)) / (-2u), with D = OUT_P - OUT_N at
the end of the active clock and u = 0.1 V. That reading gave g = 1.0016 at tt with no mismatch and
a spread of gain_diff over the 20 seeds of 0.00094 rms (build/image_tt_s20). The same two seeds run
with four more clocks ahead of the step (scratch deck, build/image_work/long_1 and long_2, tt,
schematic) show that D moves by itself in every active clock, with no step on VIN:

| seed | path | move, sign - clock (mV) | move, sign + clock (mV) | g, plain | g, same-sign reference |
|---|---|---|---|---|---|
| 1 | A | -0.538 | +0.354 | 1.00237 | 0.99968 |
| 1 | B | -0.416 | +0.477 | 1.00162 | 0.99954 |
| 2 | A | -0.507 | +0.401 | 1.00071 | 0.99818 |
| 2 | B | -0.451 | +0.466 | 1.00157 | 0.99931 |

So gain_diff read 0.00075 and -0.00086 where the same-sign reference gives 0.00014 and -0.00114.

**Cause.** The move has a part that follows the sign c(k), about 0.45 mV in D in both paths and
both seeds, which is what an offset of about 0.22 mV between VIN and VREF at the sampling instant
would give, and a smaller part of either sign that differs between the paths (-0.09 to +0.03 mV).
A step taken in a sign - clock and read against the clock before it, of sign +, takes in the
whole alternating part and the path's own part: about 0.5 mV in 200 mV, or 0.0027 of g, and a
few parts in 10 000 of gain_diff. Where the offset comes from was not looked at here.

**Fix.** The deck now gives each path two clocks of each sign with VIN at VREF before its step
and reads the step against the move of the last clock of the same sign:
g_a = ((D_A(6) - D_A(4)) - (D_A(2) - D_A(0))) / (-2u), and g_b one clock later. The run is 20 us
longer (77.4 us in all).

**Open.** benches/path.sp reads g_p and mu_p the plain way, so its g_p carries the same few
tenths of a percent.
