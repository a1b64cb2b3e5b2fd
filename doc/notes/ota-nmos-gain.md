# OTA: A0 short of 70 dB at OUT = 0.1 V (NMOS gain in this kit)

Failure: the first cut (NMOS mirror load 1u/4u, output NMOS 6u/1u) gave A0 = 54 dB at OUT = 0.1 V
and 61-63 dB mid-range at tt (ota bench, tt).

Cause: the kit's sg13_lv_nmos has an intrinsic gain gm/gds of only 35-60 at Vds = 0.25 V whatever
its length (measured from 0.5u to 16u: the drain-side pocket sets gds, not L); the PMOS reaches
200-700. Both gain elements of this topology that face VSS are NMOS: the first-stage load (its
drain is X, the output NMOS's gate, 0.2-0.35 V) and the output NMOS at Vds = 0.1 V. At 105 C
(Ut = 32.6 mV) and 2x bias current, an NMOS at Vds = 0.1 V is at the edge of saturation: the
output stage gives about 10-15 dB there.

Fix: the load is a self-cascode (4u/2u under 32u/1u on one gate): its gm/gds rises to 200-500 at
tt and ss_cold, so A0 = 66 dB (tt) and 76 dB (ss_cold) at 0.1 V, 73-80 dB over 0.2-0.5 V.
Output NMOS 4u/1u trades its Vdsat (gain at 0.1 V) against X (the load's drain voltage).

Still open: ff_hot. A0 = 48 dB at OUT = 0.1 V, 62-63 dB over 0.2-0.5 V (ota bench, ff_hot, final sizes).
X falls to about 0.23 V there and the self-cascode loses its gain; the output NMOS is not saturated
at 0.1 V. A wider output NMOS lowers X further; a narrower one loses the 0.1 V point. Next steps
to try: a level shift between X and the output gate, a narrower output swing at ff_hot (the
loss 3/A0 is only large at the signal peaks), or a less temperature-steep bias (the x2.3 current at
ff_hot pushes every device toward strong inversion).
