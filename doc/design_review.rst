Design review: cases found by reading the plan
==============================================

Cases from the second review of the plan that held for it, in the project's own words. Each names
the run or test that shows it handled; the first review's findings R1 to R13 are in docs/review.md.

1. The impulse bench excited one path only
------------------------------------------

A one-clock pulse spans one rising CLK edge, so only the path that samples at that edge takes it;
the other path gives zeros. A fit of A r^n cos(theta n + phi) to the whole record then reads the
excited path's radius and gain, and a weak or even dead second path passes the pole-radius,
centre-frequency and peak-gain rows.

Handled: the impulse bench's pulse spans two rising CLK edges (edges 5 and 6 after READY, each
pulse edge 1.25 us from any CLK edge), so both paths sample it. model/measure.py fits the
frequency jointly over all samples, and the radius and gain of each path on its own samples (the
even and the odd clocks), and prints the worse path's radius and peak gain, with both paths'
figures beside them (radius_a, radius_b, gain_a, gain_b). The model's impulse is read by the same
script. Tests: tests/test_measure.py, test_weak_path_in_both_orders (a path losing 3 % a step,
radius 0.985, in either path: pole_radius reads 0.985), test_weak_gain_in_both_orders and
test_dead_path_fails_the_radius.
