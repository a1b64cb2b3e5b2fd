# Impulse fit: per-path radii near fs/4

## Failure
On the 64-clock records of the reworked circuit (schematic, configuration's options, 59-clock
fit), the per-path fit of model/measure.py disagrees with the joint fit and with the samples
themselves:

| corner | per-path fit (A, B) | joint fit | samples, per quarter of the cycle |
|---|---|---|---|
| tt | 0.99866, 0.99900 | 0.99977 | 0.99960 to 0.99994 a clock |
| ff_hot | 0.98661, 1.00163 | 0.99578 | 0.99406 to 0.99728 a clock |
| ss_cold | 1.00009, 0.99954 | 0.99987 | 0.99954 to 1.00019 a clock |

The quarter figures are straight-line fits of log |d(n)| over each n mod 4: each is one half of
one path (the P or N integrator), and the mean of a path's two halves is its differential
decay, since the common mode adds to one and subtracts from the other.

## Cause
A path's samples come every other clock, so their frequency Om sits near pi. There sin(Om m) is
about (-1)^m (Om - pi) m, a slope that the fit can trade against the envelope: with Om and the sine
weight free, a steeper decay plus a large sine term fits as well as the true decay. The
common-mode term added for review V3 gives the fit one more way to absorb what is left. The
synthetic records of tests/test_measure.py (two clean paths) do not show it; the circuit's records
do, as their halves decay at different rates (at ff_hot by 0.3 % a clock).

## What was tried
Om pinned to the joint fit's and the phase held within 0.5 rad: tt 0.99980 and 0.99976, ff_hot
0.99801 and 0.99511, in line with the joint fit and the quarters, but the R4 case (fc 50 150 Hz,
whose paths start at -0.78 rad) and the weak-path cases then fail; held within 1.2 rad, ff_hot read
1.0014 again. Not kept: the fit in the repository is the one the tests pass.

## Open
A per-path model of the two halves (P and N read in turn, each with its own decay), tested on
synthetic records with unequal halves, and then the records read again. Until then the per-path
radii of the records are not taken as the circuit's; signoff/pending says so.
