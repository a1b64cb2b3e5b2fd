# Bias: start-up kicker left on at ss_cold

Failure: with the start-up pull-up a single 0.5u/40u PMOS and a unit (2u/2u) comparator on NB,
the bias total was 1.14 uA at tt, and at ss_cold the start-up node S did not fall (0.2 V with
0.5u/80u): the pull-up (0.16-0.4 uA) matched the comparator's Ib, so the kicker fed extra current
into the core and raised Ib at ss_cold by about 25 %.

Fix: two 0.5u/80u PMOS in series (about 0.1 uA at tt) and a 4-unit comparator (8u/2u). S now
rests at 2 mV at all three corners (startup bench prints vs_end); total 0.82 uA at tt. The start
from the zero state takes 4.0 / 6.7 / 1.9 us (tt / ss_cold / ff_hot), inside 10 us.
