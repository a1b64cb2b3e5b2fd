# OTA: slew and phase-1 settling at ss_cold

Failure: with tail 2 Ib, load 5-6 Ib and Cc = 19u x 19u, the integrator (Ci 1 pF, Cs 2 pF,
0.4 V output step) gave slew 0.43-0.51 V/us and a residue of 1.2e-3 to 3.7e-3 after 2.5 us at
ss_cold (ota bench, ss_cold).

Cause: the bias current at ss_cold is 0.48 x tt (0.172 uA against 0.359 uA, startup bench), not
the 0.54 x planned: the falling slew is tail/Cc and the rising slew is the PMOS load into about
1.3 pF. A first bias cut looked better at ss_cold only because its start-up kicker stayed on there
(see bias-startup-kicker.md).

Fix: tail 3 Ib, load 6 Ib, Cc 17u x 17u (about 0.45 pF), Rz 4 x 15u rhigh (the larger Rz brings the
ff_hot reset phase margin from 54 to 55.6 deg). ss_cold: slew 0.65 V/us, residue 7.5e-4.
Cost: 9 Ib = 3.24 uA at tt a OTA, over the 2.8 uA budget by 0.44 uA (x4 = 1.8 uA).
