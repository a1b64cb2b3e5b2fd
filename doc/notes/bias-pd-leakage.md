# Bias: power-down leakage at ff_hot

Failure: with NB clamped to VSS and PB to VDDA, vp_bias drew 166 nA in PD at ff_hot (startup
bench, ff_hot; limit 20 nA).

Cause: the K = 8 NMOS (16u/2u) had VDDA on its drain (PB clamped high) and Vgs = 0: 142 nA at
105 C; the 1u/1u start-up kicker from PB to NB added 22 nA. A first fix, an NMOS switch at the
foot of R, still leaked 19 nA itself (2u/0.5u, Vgs = 0).

Fix: a PMOS switch (gate PD) between the PB diode and the K = 8 device, with the kicker's drain
behind it too; kicker 0.5u/4u. PD current 2.1 nA at ff_hot (startup bench). The switch sits in
a drain and drops 4 mV in operation.
