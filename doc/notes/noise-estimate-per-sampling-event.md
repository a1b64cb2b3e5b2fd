# Noise estimate per sampling event

## Estimate
The model bench's noise_uvrms is still an estimate from .noise and kT/C, since ngspice has no
periodic noise analysis. It now follows each event that leaves noise on a path's state, each in
its own configuration:

| event | configuration | what is held |
|---|---|---|
| VIN sampled onto each half's Cs | - | kT/Cs a half, 2 kT/Cs at VIN |
| RST opens at the end of the idle clock | unity-gain reset, loaded by Cs | the noise across Cs |
| SH opens at the end of phase 1 | the +y integrator in phase 1 | the noise across Ci |

benches/ota_noise.sp runs both configurations on one vp_bias that feeds four vp_ota, every INP
on the quiet VREF branch. The phase-1 OTA keeps the load of the earlier deck (Ci through the on
hold switch, 2.2 pF on the virtual ground, 0.32 pF on OUT). The reset OTA has vp_sw's devices as
they stand in the idle clock: the T-switch on (two 1/0.13 um NMOS in series, the middle's switch
off), Cs of vp_caps from the virtual ground to the VREF pin through its on sampling switch, Cm to
the VREF pin through its switch, Ci hanging from OUT with its hold switch open, the off common-mode
and commutator switches on OUT. The deck writes the state's density in phase 1 (vout.txt) and the
density across Cs in reset (reset.txt).

We take the noise across Cs, not that of the virtual ground. The sampling switch's noise moves
both plates of Cs together above Cs's own corner, and only the difference is held. At tt the
virtual ground alone reads 297 uV, of which 110 uV come from the sampling switch. Across Cs the
total is 204 uV and the switch's share 16 uV.

model/veepath_model.py then works the two densities as follows.

- Each Cs holds its reset sample as it holds VIN. In phase 1 the two top plates share their
  charge, so each integrator takes Cs/(2 Ci) of the difference of the two halves' samples, as it
  takes VIN - VREF. Each half's sample thus reaches the state with the path gain, that is with
  weight 1 at VIN, and the two halves add in power.
- One OTA's reset and phase-1 samples are half a clock (Td = 2.5 us) apart. Noise slower than
  that is common to both, and offset storage subtracts it. Faster noise is independent in the two
  samples, so they add in power. Each density is therefore taken once and folded into 0 to fs/2
  with the weight 1 - cos(2 pi f Td), which is near 1 above 400 kHz and near 0 for 1/f noise.
- The phase-1 term is referred to VIN through the path gain from the path bench, the reset term
  and 2 kT/Cs enter at VIN, and noise_uvrms is the share of 49 to 51 kHz in 0 to fs/2.

Taking both densities with weight 1 over the whole .noise sweep would count what .noise integrates
on Ci from 10 Hz. The on hold switch's gate current (78 pA at tt, 0.93 nA at ff_hot) has shot
noise, and Ci integrates it, so the phase-1 density rises as 1/f^2 below 1 kHz: 299 of the 416 uV
at tt lie between 10 Hz and 1 kHz. In the circuit Ci integrates that current only over the active
clock, which leaves about 11 uV a step at tt and 54 uV at ff_hot. The weight takes it over Td/4 in
place of T/2, so the phase-1 term reads 1 % low at ff_hot and less elsewhere. With weight 1 the
same runs would read 72.4, 51.0 and 188.5 uV.

## One-resistor check
A deck with one rhigh (0.5 x 72 um, the quiet branch's resistor) fed by a current source ran
.noise at three corners (scratch deck, build/noise/dev). With 1 nA through it, the density from
10 Hz to 1 MHz is sqrt(4 kTR) with R from the operating point, to 0.01 %:

| corner | R | T | sqrt(4 kTR) | density at 10 Hz, 1 MHz |
|---|---|---|---|---|
| tt | 233.5 kOhm | 300.15 K | 62.21 nV/rtHz | 62.21, 62.21 nV/rtHz |
| ss_cold | 339.5 kOhm | 233.15 K | 66.11 nV/rtHz | 66.12, 66.11 nV/rtHz |
| ff_hot | 146.0 kOhm | 378.15 K | 55.22 nV/rtHz | 55.22, 55.22 nV/rtHz |

So the kit's r3_cmc model makes thermal noise in .noise through OSDI. With 1 uA through it, 1/f
noise is added (500 nV/rtHz at 10 Hz at tt). The quiet branch and the OTA's Rz carry no DC
current, so that part does not arise here. The resistor's own capacitance rolls it off near
100 MHz.

## Results
Schematic, block runs: `signoff sim benches/whole.toml model --corner CORNER --at transistors=0
--schematic --out build/noise/CORNER`, run folders build/noise/tt, build/noise/ss_cold and
build/noise/ff_hot. Each term is input-referred in 49 to 51 kHz. The sample columns are one
sample of the phase-1 state and of one half's Cs.

| corner | phase-1 sample | reset sample, a half | ota_p1_uvrms | ota_reset_uvrms | ktc_uvrms | noise_uvrms |
|---|---|---|---|---|---|---|
| tt | 286 uV | 202 uV | 40.5 | 40.3 | 9.1 | 57.9 |
| ss_cold | 247 uV | 163 uV | 35.0 | 32.7 | 7.6 | 48.5 |
| ff_hot | 323 uV | 232 uV | 45.9 | 46.3 | 10.7 | 66.1 |

The whole sample referred to VIN is 409, 343 and 467 uV, against the architecture's 300 uV. The
row is met at ss_cold only. The two OTA terms are about equal at every corner, so both must fall.
The figures are close to the earlier estimate's (57.9, 50.0 and 65.5 uV) by chance. That one
counted phase 1's noise twice in place of the reset sample, and the two are about equal.

The bench needs `--schematic` since the path was drawn. benches/path_retention.sp takes vp_ota
from the cells' netlist, which the extracted path does not hold, so without it the block runs stop
at "unknown subckt". benches/ota_noise.sp includes vp_ota and vp_caps itself.

At tt, split by device over the whole sweep (unweighted, from .noise's per-device summaries), the
phase-1 state holds the OTA (292 uV), the hold switch (281 uV, nearly all of it the gate current
below 1 kHz) and the quiet branch's resistor (90 uV). The reset sample across Cs holds the OTA
(198 uV), the quiet branch's resistor (43 uV), the bias (18 uV), the sampling switch (16 uV) and
each device of the T-switch (6 uV).

## Known limits
- The phase-1 configuration loads the virtual ground with 2.2 pF to ground, where the circuit has
  Cs in series with the other half's Cs. Noise common to both halves (the quiet branch, the bias)
  therefore counts fully in the phase-1 term, though the halves' difference cancels most of it.
- The reset term counts the two halves' samples as independent. The quiet branch and the bias
  are common to both and cancel, which would take about 3 % off the term.
- 2 kT/Cs stands for the sampling switches, whose share across Cs is also in the reset term
  (16 uV and 8 uV a half at tt against 45 uV of kT/Cs).

All three make the estimate pessimistic by a few percent. The 1 % at ff_hot above goes the other
way.
