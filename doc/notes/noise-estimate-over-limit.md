# Noise estimate over the 50 uV row

## Estimate
ngspice has no periodic noise analysis and its devices are silent in transient, so the model
bench's noise_uvrms is an estimate from .noise and kT/C. benches/ota_noise.sp runs .noise on one
vp_ota as the +y integrator in phase 1: Ci through its on hold switch, 2.2 pF on the virtual ground,
0.32 pF on OUT, its INP on the top level's quiet VREF branch, one vp_bias feeding four OTAs. The
noise taken is that across Ci, the integrator's state, whose charge the resonance carries. It
also measures one Cs array at the corner and reads back the temperature.

model/veepath_model.py then folds the state's noise, sampled once a step, into the first Nyquist
band. Offset storage subtracts the sample taken half a clock earlier, which weights the density by
4 sin^2(pi f T), T = 2.5 us: twice the white part, and nothing of what is slower. To that it adds
2 kT/Cs a sample where VIN enters, refers the OTA part to VIN through the path gain, and takes the
share of 49 to 51 kHz in 0 to fs/2.

That weighting is no longer used. The estimate now follows each sampling event in its own
configuration (doc/notes/noise-estimate-per-sampling-event.md).

## Failure
The estimate is over the row's 50 uV at every corner (model bench with `--at transistors=0`,
schematic, run folders build/model_tt_blocks, build/model_ss_cold and build/model_ff_hot):

| corner | OTA state, sampled | OTA part | kT/C part | noise_uvrms |
|---|---|---|---|---|
| tt | 404 uV | 57.2 uV | 9.1 uV | 57.9 uV |
| ss_cold | 350 uV | 49.5 uV | 7.6 uV | 50.0 uV |
| ff_hot | 455 uV | 64.6 uV | 10.7 uV | 65.5 uV |

The architecture budgets 30 uV for the OTA part and about 10 uV for kT/C. The kT/C part is on
budget. The OTA part is not.

## Cause
The state's noise is wideband: most of it lies between 100 kHz and 10 MHz, inside the closed
loop's bandwidth in phase 1, and all of it folds into the 100 kHz Nyquist band. Two variants of
benches/ota_noise.sp at tt (folder build/model_study/nc_tt) split it up:

- the hold switch (0.15/2.5 um, on) in series with Ci made noiseless: 384 uV sampled in place of 404;
- the quiet branch's 200 kOhm rhigh made noiseless: 385 uV.

So each of them gives about 125 uV, and the OTA itself with its bias about 345 uV, which alone is
49 uV in band at tt.

## Fix
Not made yet, as it changes vp_ota, vp_sw or the capacitor sizes. Candidates:
- larger Ci and Cs, with the OTA scaled to keep its settling (the state's noise then falls about
  as 1/sqrt(C)), at the cost of area and current;
- less bandwidth in phase 1 where settling allows, since the folded noise grows with it;
- a shorter or wider hold switch, and a larger quiet-branch capacitor.

The estimate also has a known pessimism: it takes the state's noise in the phase 1 configuration,
while the charge on Ci is left by the SH and CI openings, when part of that noise no longer reaches
Ci. A better estimate would follow each opening in its own configuration, which the estimate now does.
