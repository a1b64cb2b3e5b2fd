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

Then one fit of both paths at once, one centre and one phase for the two (the resonance is one,
so the shared phase ties each path's sine term to the other path's samples), a radius and an
amplitude for each path, and each path's common-mode term. All 29 tests passed with it; on the
64-clock records it read, for paths A and B:

| variant | tt | ss_cold | ff_hot |
|---|---|---|---|
| one settling factor q for both paths | 1.00059, 0.99931 | 0.99989, 0.99955 | 1.00044, 0.99465 |
| each half with its own gain | 1.00066, 0.99933 | 0.99998, 0.99960 | 1.00082, 0.99489 |
| each half's gain, each path its own q | 0.99885, 1.00022 | 0.99999, 0.99961 | 1.00090, 0.99498 |

The records themselves say otherwise: each path's differential, (P + N)/2 formed from its two
halves, decays at 0.99976 (A) and 0.99978 (B) a clock at tt, and the common mode of path B ramps
by 0.3 mV over the record while path A's settles towards -2.3 mV. The extra terms (each half's
gain, each path's q) give the fit as many ways to trade as they take away, so none of the three
was kept.

Each path's differential, D(j) = (s(2j) - s(2j+1))/2 from its own samples s (the P half less
the N half, which cancels the common mode), with a straight line through log |D| (scratch script,
not in the project): per clock, path A and B

| corner | path A | path B | joint fit |
|---|---|---|---|
| tt | 0.99976 | 0.99977 | 0.99977 |
| ss_cold | 0.99987 | 0.99987 | 0.99987 |
| ff_hot | 0.99413 | 0.99709 | 0.99578 |

This reading is only good while the resonance hardly turns over the record (fc within some 50 Hz
of fs/4 here); the R4 case (fc 50 150 Hz) turns by about 1 rad, so a fit must carry the turn.
Carrying it with the joint fit's centre and phase kept the records (tt 0.99977 and 0.99977) but
read the synthetic weak-path case as 0.99233 and 0.99659 (true 0.985 and 0.998: the joint centre
is biased when the paths differ); with the centre and phase of the two-path fit above, the
synthetic cases came out exact but the tt record read 0.99933 and 1.00061.

## Open
A per-path reading that the records can't bend: for instance the envelope of each path's
differential (P + N)/2, with the phase of the joint fit, tested on synthetic records whose halves
differ in gain and common mode, and then the records read again. Until then the per-path
radii of the records are not taken as the circuit's; signoff/pending says so.

## One transient a sample (measure.py states)
The impulse bench now reads each path's differential state OUT_P - OUT_N at the end of its
active clocks, with no unpulsed twin. Each path's radius and gain come from the architecture's
two-path recursion fitted to those states, with the pre-pulse offset, the alternating input-like
offset, and a linear drift of each path's loss over the record: the circuit's loss depends on the
state's size (ff_hot: the decay slows from 0.9975 to 0.9985 a clock as the state halves, impulse
bench), and without the drift term the fit left 4.6 mV rms and was refused. The radii are the
losses at mid-record. A coupling between the paths (a turn of the resonance off fs/4) is fitted
only where it takes three quarters of the residual; on the circuit's records so far it never
has, so fc reads 50 000 Hz exactly (pending: impulse-fc).
