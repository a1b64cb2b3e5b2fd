# Noise sizing: the OTA, the hold switch and the VREFQ filter

## Failure
The noise row (49 to 51 kHz, at most 50 uV rms, estimate) was missed at every corner
(noise-estimate-over-limit.md). Its largest part is the integrator state's sampled noise in phase 1,
ota_state_uvrms of benches/ota_noise.sp, which read 416 uV at tt with the first cut. We aimed at
about 200 uV at every corner. All figures below are schematic, block runs (`signoff sim` of the
ota, stability and startup benches, scratch copies of benches/ota_noise.sp with the sizes as
parameters, and a scratch deck of the OTA in unity-gain reset loaded by Cs). Run folders are under
build/sizing/runs/.

## What the runs show
- The deck integrates from 10 Hz, where the 1e9 H DC path leaves the virtual ground floating. The
  gate current of the on hold switch and of the OTA's INN device then charges Ci without limit, and
  their shot noise fills the 10 Hz to 1 kHz band: 299 uV of the 416 uV at tt and 1 239 uV of
  1 276 uV at ff_hot with the first cut. In the circuit Ci integrates that current for one phase
  only (0.25 uV for 80 pA), so we judged the sizes by the state's noise above 1 kHz as well. Above
  1 kHz the first cut read 291, 251 and 337 uV (tt, ss_cold, ff_hot; runs scr_p1_*).
- The long hold switch (0.15/2.5, 72 kOhm at tt) low-passed the state: the state is the charge on
  Ci, and Ci charges through it. Replacing it with a 5 kOhm switch raised the state's noise above
  1 kHz from 291 to 346 uV at tt, although the switch's own noise falls.
- Rz (4 x 15u, 180 kOhm at tt) put an LHP zero under the loop's crossover. Above the zero the OTA's
  gain flattens at gm1 (Rz - 1/gm6), about 2 at tt, so the first stage's noise reached the state up
  to 10 MHz, whatever Cc. The same zero divides phase 1's closed-loop pole by
  1 + beta gm1 (Rz - 1/gm6), which made a larger Cc settle far too slowly. With Rz near 1/gm6 the
  state's noise goes as NF kT/(beta Cc), as expected.
- The ota bench's GBW of the first cut (16.7 MHz at tt, 11.7 at ss_cold) was the unity crossing on
  that flat gain, not gm1/(2 pi Cc).
- The phase-1 settling at ss_cold is set by the rising slew, the load PMOS charging the load and
  Cc, and by the overshoot that follows it when X has fallen to VSS. A series resistor in the Ci
  branch damps the start of phase 1, because the Cs step no longer kicks OUT through Ci.

## Attempts, in order
p1 is the phase-1 state noise above 1 kHz (tt / ss_cold / ff_hot), settle the ota bench's
settle_err at ss_cold, PM the reset phase margin at ff_hot (stability bench). The first cut read
291 / 251 / 337 uV, 3.6e-4 and 56.1 deg.

| run | change against the first cut | p1, uV | settle | PM, deg | result |
|---|---|---|---|---|---|
| v01_sw | hold switch 0.3/0.13 | 346 / 291 / 391 | 6.6e-4 | 56.1 | noise up: the switch had low-passed the state |
| v02_cc24 | and Cc 0.88 pF | 315 / 266 / 348 | 1.2e-2 | 73.7 | noise hardly down, slow settling (Rz) |
| v03_cc24_t5, v04_cc28_t6 | and tail 5 Ib; Cc 1.2 pF, tail 6 Ib | 347 / 295 / 372; 352 / 300 / 369 | 4.6e-3; 9.3e-3 | 61.9; 60.6 | the same |
| v05_cc24_t5_rz7, v06_cc24_t5_rz4 | Cc 0.88 pF, tail 5 Ib, Rz 4 x 7.5u; 4 x 4u | 253 / 213 / 288; 227 / 190 / 268 | 4.2e-3; 2.5e-3 | 67.4; 50.9 | Rz is the lever; rising slew now limits |
| v07_cc24_t3_rz4 | v06 with tail 3 Ib | 222 / 186 / 263 | 2.5e-3 | 55.1 | slow linear settling |
| v08_l2x4, v09_l1x4, v10_l1x8 | v06 with loads 2u/4u, 1u/4u, 1u/8u | 218, 215, 209 at tt | 2.4e-3 - 1.9e-3 | 41.5, 36.8, 46.0 | A0 at ff_hot 38, 30, 19 dB |
| v11_rs50k, v12_rs100k | v06 with an ideal 50 or 100 kOhm in series with the hold switch | 214 / 181 / 255; 212 / 177 / 254 | 1.3e-3; 5.7e-4 | 50.9 | the resistor helps settling |
| v13_cc17_rz4_rs100k | Cc 0.45 pF, Rz 4 x 4u, 100 kOhm | 274 / 227 / 336 | 4.1e-4 | 34.0 | the small Rz needs the larger Cc |
| v14, v16 | Cc 1.05 and 1.2 pF, tail 5 Ib, load 6 Ib, 100 kOhm, VREFQ 6 pF | 186 / 158 / 220; 176 / 150 / 209 | 4.4e-3; 1.0e-2 | 62.0; 60.7 | rising slew |
| v17 | Cc 1.05 pF, tail 4 Ib, load 7 Ib, 100 kOhm, VREFQ 6 pF | 184 / 156 / 220 | 2.5e-4 | 60.7 | settles; 3.96 uA |
| v18, v19, v20 | v17 with loads 2u/4u under 16u/1u; 4u/4u; 2u/4u with M6 3u/1u | 176 / 150 / 206; 179 / 151 / 212; 177 / 151 / 208 | 2.6e-4; 2.2e-4; 2.4e-4 | 59.3; 56.9; 57.5 | A0 at ff_hot 42.0, 45.9, 43.7 dB |
| v21, v22 | v19 with load 6 Ib (3.59 uA); and Cc 0.88 pF | 179 / 152 / 213; 191 / 160 / 228 | 3.0e-3; 2.7e-4 | 53.8; 48.6 | phase margin at ff_hot |
| v23 | v19 without the series resistor | 200 / 169 / 234 | 1.8e-3 | 56.9 | |
| v25, v26, v27 | v19 with 150 kOhm; Cc 1.2 pF and 100 kOhm; Cc 1.2 pF and 150 kOhm | 177 / 149 / 211; 169 / 144 / 200; 167 / 141 / 199 | 1.5e-4; 1.6e-3; 2.9e-4 | 56.9; 61.9; 61.9 | |
| v28, v29 | v27 with loads 4u/2u, 4u/3u | 173 / 146 / 207; 169 / 143 / 202 | 3.7e-4; 3.2e-4 | 65.4; 63.7 | A0 at ff_hot 47.0, 46.5 dB |
| v30, v31, v32 | v27 with the resistor drawn in rhigh, 46u, 35u, 25u | 174 / 146 / 208; 175 / 147 / 209; 177 / 148 / 210 | 8.4e-4; 4.8e-4; 1.1e-3 | 61.8 | rhigh is 45 % higher at ss_cold; settling not monotonic in R |
| sw_* | Cc 26u to 28u against rhigh 30u to 40u, ota bench at ss_cold | | 1.2e-4 to 6.5e-4 | | 27u x 27u holds 3.0e-4 to 3.8e-4 over 30u to 40u |
| final2 | the sizes below | 178 / 149 / 212 | 2.8e-4 | 59.4 | |

The hold switch was chosen from its leakage against length (scratch deck holdsw, runs
scr_holdsw_*; off current at Vgs = -0.1 V, Vds = 0.2 V, ff_hot): 0.15/2.5 leaks 332 pA, 0.15/1 445 pA,
0.3/0.5 318 pA, 0.3/0.2 99 pA, 0.3/0.13 33 pA, 0.15/0.13 38 pA. Its on resistance at 0.3 V is 5.2,
13.3 and 3.7 kOhm (tt, ss_cold, ff_hot), and its gate tunnels 1 pA at tt and 10 pA at ff_hot when
on (78 pA and 931 pA for 0.15/2.5).

## Sizes
| device | first cut | studied |
|---|---|---|
| vp_ota XM5 (tail) | 3 x 2u/2u, 3 Ib | 4 x 2u/2u, 4 Ib |
| vp_ota XM3A, XM4A (load, bottom) | 4u/2u | 4u/4u |
| vp_ota XM7 (output load) | 6 x 2u/2u, 6 Ib | 7 x 2u/2u, 7 Ib |
| vp_ota XCC | 17u x 17u, 0.45 pF | 27u x 27u, about 1.1 pF |
| vp_ota Rz | 4 x rhigh 0.5u x 15u, 180 kOhm at tt | 4 x rhigh 0.5u x 4u, 53 kOhm at tt |
| vp_sw XMCP, XMCN | 0.15/2.5 | 0.3/0.13 |
| vp_sw XRCP, XRCN (new) | | rhigh 0.5u x 26u, about 85 kOhm at tt, between the hold switch and VG (35u, 113 kOhm, in the runs above; see the last section) |
| veepath XRQ, XDQ0 | rhigh 0.5u x 72u (233 kOhm), 36.5u x 36.5u (2 pF) | 0.5u x 24u (80 kOhm), 63u x 63u (6 pF) |

The OTA takes 11 Ib: 3.96 uA at tt in the ota bench (3.24 before), so the four OTAs add about
2.9 uA to the macro's active current at tt.

## Results
Schematic, block runs, run folders build/sizing/runs/final2 (after) and base_*, scr_p1_* and
scr_rst_* (before). path_step ran on the schematic path (`signoff sim signoff/vp_path.toml
path_step --schematic`), before in base_path_step_*. The reset term is the OTA in unity-gain reset
with its T-switch, VG loaded by Cs through the input switch and by Cm, read on VG and across Cs,
10 Hz to 1 GHz (scratch deck noise_reset).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_state_uvrms (ota_noise.sp, 10 Hz to 1 GHz), before / after | 416 / 199 | 268 / 159 | 1 276 / 293 |
| the same above 1 kHz, before / after | 291 / 178 | 251 / 149 | 337 / 212 |
| reset noise on VG, before / after | 293 / 207 | 239 / 174 | 356 / 247 |
| reset noise across Cs, before / after | 183 / 128 | 157 / 110 | 202 / 146 |
| A0, worst over 0.1-0.5 V out, dB | 65.9 / 65.2 | 75.8 / 74.9 | 48.0 / 45.9 |
| GBW (ota bench), MHz | 16.7 / 2.0 | 11.7 / 1.3 | 21.5 / 3.1 |
| slew fall, rise, V/us | 2.10, 1.48 / 0.88, 1.10 | 0.86, 0.67 / 0.45, 0.57 | 5.58, 3.16 / 1.77, 1.82 |
| settle_err | 3.1e-7 / 1.5e-6 | 3.6e-4 / 2.8e-4 | 9.8e-6 / 1.6e-7 |
| OTA current, uA | 3.24 / 3.96 | 1.55 / 1.90 | 7.36 / 8.99 |
| OTA off current, nA | 0.09 / 0.10 | 0.01 / 0.01 | 5.3 / 6.2 |
| PM in reset, in phase 1, deg | 61.7, 82.8 / 70.4, 72.5 | 65.2, 90.2 / 75.8, 73.7 | 56.1, 67.6 / 59.4, 69.8 |
| bias start-up, us | 4.00 / 4.54 | 6.56 / 7.55 | 1.82 / 2.13 |
| path_step g_p (schematic path) | 1.0008 / 1.0000 | 1.0009 / 1.0003 | 0.9979 / 0.9972 |
| path_step mu_p (schematic path) | 3.70e-4 / 3.93e-4 | -0.43e-4 / -1.70e-4 | 5.63e-3 / 2.92e-3 |

Above 1 kHz the state's noise at ff_hot is now the input pair (155 uV), the loads (106 uV), the
VREFQ filter (54 uV), the series resistor (54 uV) and Rz (34 uV).

## Open
- The deck's 10 Hz start: at ff_hot 203 uV of the 293 uV lies under 1 kHz, the gate shot noise of
  the INN device (160 uV) and of the hold switch (100 uV) into a virtual ground that nothing resets.
  The estimate should take the state's noise as the circuit samples it.
- ff_hot stays at 212 uV above 1 kHz. Below 200 needs Cc of about 1.3 pF with more current for
  settling, or a lower noise factor, which the NMOS loads give only at the cost of A0 at ff_hot.
- GBW and falling slew at ss_cold (1.3 MHz, 0.45 V/us) are under the first budget (1.5 MHz,
  0.5 V/us); the settling they stood for is kept.
- At ss_cold the schematic path now grows by 1.7e-4 a step (path_step, 0.4e-4 before), against the
  path_loss row's minimum of 0. The phase-1 restore overshoots after its slew: the state's residue
  at 2.45 us is -2.5e-4 (falling) and -6.2e-4 (rising) in the ota bench. Other Cc and resistor
  lengths moved its sign but not its size (scratch deck ota_res, runs res_*). The section on the
  growth at ss_cold, below, finds its cause and cures it with a 26u series resistor.
- The ff_hot loss of the schematic path fell from 5.6e-3 to 2.9e-3 a step (path_step, under the
  0.004 budget); the drawn path is not redrawn yet.

## The estimate per sampling event, schematic, block runs
The sized circuit was run through the model bench's block part, which now takes phase 1 and
unity-gain reset each once (noise-estimate-per-sampling-event.md). benches/ota_noise.sp carries the
sized hold switch with its series rhigh in phase 1's Ci branch and in the reset copy (open there),
and the 80 kOhm, 6 pF VREFQ filter. Runs: `signoff sim benches/whole.toml model --corner CORNER
--at transistors=0 --schematic`, before in build/noise/tt, build/noise/ss_cold and
build/noise/ff_hot, after in build/noise_eval/runs/tt, build/noise_eval/runs/ss_cold and
build/noise_eval/runs/ff_hot. The sample columns are one sample of the phase-1 state and of one
half's Cs.

| corner | ota_p1_uvrms | ota_reset_uvrms | ktc_uvrms | noise_uvrms | phase-1 sample, uV | reset sample, a half, uV |
|---|---|---|---|---|---|---|
| tt, before / after | 40.5 / 24.5 | 40.3 / 26.2 | 9.1 / 9.1 | 57.9 / 37.0 | 286 / 173 | 202 / 131 |
| ss_cold, before / after | 35.0 / 20.4 | 32.7 / 21.9 | 7.6 / 7.6 | 48.5 / 30.9 | 247 / 144 | 163 / 110 |
| ff_hot, before / after | 45.9 / 29.4 | 46.3 / 30.7 | 10.7 / 10.7 | 66.1 / 43.8 | 323 / 207 | 232 / 153 |

The noise row (at most 50 uV rms) is now met at every corner, with 6 uV to spare at ff_hot. The
phase-1 configuration reads ota_state_uvrms 199, 159 and 293 uV, as the sizing runs did, so the
rewritten deck holds the same circuit.

The same runs give the path's gain and loss a step (8 active clocks, steps of -0.2 and +0.2 V):

| corner | g, -0.2 / +0.2 V | mu, -0.2 / +0.2 V | model pole radius |
|---|---|---|---|
| tt, before | 0.99931 / 0.99931 | 4.16e-4 / 4.22e-4 | 0.99979 |
| tt, after | 0.99931 / 0.99932 | 3.93e-4 / 3.98e-4 | 0.9998 |
| ss_cold, before | 0.99964 / 0.99962 | 1.66e-5 / 1.54e-5 | 0.99999 |
| ss_cold, after | 0.99974 / 0.99968 | -1.56e-4 / -1.56e-4 | 1.0001 |
| ff_hot, before | 0.99663 / 0.99662 | 5.57e-3 / 5.55e-3 | 0.99711 |
| ff_hot, after | 0.99639 / 0.99635 | 2.88e-3 / 2.89e-3 | 0.99849 |

The loss at ff_hot is halved, under the 0.004 budget on the schematic path. At ss_cold the schematic
path grows by 1.6e-4 a step, as path_step showed (Open, above), so the model's resonator has a
radius above 1 there.

## The growth at ss_cold: the phase-1 restore at SH's fall
With the sizes above the schematic path grew at ss_cold (path_step mu_p -1.70e-4, the model bench's
-1.56e-4). We found the cause with copies of the path_step deck at ss_cold that save the inner nodes
(run folders build/ssgrow/diag_*, v_*, r*; schematic path, the deck of `signoff sim
signoff/vp_path.toml path_step --corner ss_cold --schematic`, run in build/ssgrow/sized_step_ss_cold,
with only its .control changed). Of the charges that a step can add, only the last below changed
with the sizing:
- The VREFQ filter changes nothing (v_oldvrefq reads the same mu as the sized path).
- The differential VG when CI falls is the OTA's finite-gain error (52.7 uV at ss_cold, 48.2 with
  the first cut), settled in both circuits, so the reset takes no residue.
- The edge that ends the active clock (CH, RP or RN and CI fall within 2 ns) moves Ci's
  differential voltage by -46 uV a step with the sized switch and by -128 uV with the first cut's.
  The switches' injection is therefore smaller than before.
- Ci's differential voltage also changes in phase 1, and the change follows the differential VG
  left when SH falls at 2.49 us. The top plates are joined through SH in phase 1 and float after
  it, so a VG residue at that edge stays in the charge that Cs gave each half. With Cs = 2 Ci a
  residue r of VG_P - VG_N moves D by about 2r a step, odd in y: a gain when the restore has
  overshot, a loss when it lags.

With the 35u resistor the restore overshoots: VG_P - VG_N at 2.45 us stands 84 uV below its value at
the end of the clock (+4.8 uV with the first cut). With the sized OTA, mu moves by about 3.6e-6 a
step for each uV of this residue, and it crosses zero near -36 uV. The first cut's long switch in
place of the sized one makes the restore lag by 170 uV (loss 7.4e-4), and a shorter resistor moves
the residue the same way. We chose 26u (about 85 kOhm at tt), which leaves the restore 28 uV short
of VG's final value at ss_cold.

| run | change against the sized path | VG residue at 2.45 us, uV | mu_p at ss_cold |
|---|---|---|---|
| sized_step_ss_cold, diag_sized_ss_cold | none (resistor 35u) | -84 | -1.70e-4 |
| diag_base_ss_cold | the first cut (HEAD) | +4.8 | -0.43e-4 |
| v_oldsw | first cut's hold switch (0.15/2.5), no resistor | +170 | +7.43e-4 |
| v_oldota | first cut's OTA | +1.1 | +1.13e-4 |
| v_oldvrefq | first cut's VREFQ filter | -84 | -1.71e-4 |
| r60, r46 | resistor 60u, 46u | -728, -260 | -2.49e-3, -7.78e-4 |
| r28 | resistor 28u | +3.3 | +1.47e-4 |
| r26 | resistor 26u (the size chosen) | +27.5 | +2.38e-4 |
| r20 | resistor 20u | +100 | +5.14e-4 |

The residue is the differential VG at 2.45 us after the active clock's rising edge, less its value at
4.98 us, the same in every step after the input step.

With the resistor at 26u (XRCP, XRCN and the copies in benches/ota.sp, ota_noise.sp and
stability.sp) the schematic path and block runs give:

| figure | tt | ss_cold | ff_hot | run (build/ssgrow/) |
|---|---|---|---|---|
| model bench mu, -0.2 / +0.2 V | 3.75e-4 / 3.79e-4 | 2.61e-4 / 2.61e-4 | 2.87e-3 / 2.89e-3 | r26_model_CORNER |
| model bench g, -0.2 / +0.2 V | 0.99932 / 0.99932 | 0.99958 / 0.99956 | 0.99638 / 0.99635 | the same |
| model pole radius | 0.99981 | 0.99987 | 0.99849 | the same |
| ota_p1_uvrms, ota_reset_uvrms | 24.7, 26.2 | 20.6, 21.9 | 29.5, 30.7 | the same |
| noise_uvrms (at most 50) | 37.1 | 31.0 | 43.9 | the same |
| path_step mu_p | 3.69e-4 | 2.38e-4 | 2.92e-3 | r26_step_CORNER |
| ota bench settle_err, falling slew (V/us) | 4.0e-6, 0.81 | 2.8e-4, 0.43 | 1.6e-7, 1.60 | r26_ota_CORNER |
| PM in reset, in phase 1, deg | 70.4, 76.2 | 75.8, 77.2 | 59.4, 73.5 | r26_stability_CORNER |

The reset phase margin does not see the resistor. Phase 1's margin rises by 3.5 to 3.7 deg, since
the resistor's pole in the loop moves up.

The noise estimate is 0.1 uV above the 35u figures at each corner, and the loss at ff_hot stays
near 2.9e-3. Still open:
- The margin at ss_cold is small: mu crosses zero between 28u and 35u (near 31u), so the drawn path
  and its extraction (not redrawn yet) must show mu_p at ss_cold again, and so must the mismatch
  seeds.
- The falling slew at ss_cold in the ota bench is 0.43 V/us (0.45 with 35u), still under the first
  budget's 0.5 V/us; the settling it stood for is kept.

## Status
Not in the circuit yet. The project's netlists and the drawn path still hold the first cut, so
every CI figure comes from it. Before these sizes go in, layout/vp_path.py must draw the larger
Cc, the shorter Rz, the series resistors (26u) and the hold switches, and every row they touch
must be rerun on the extracted path, the 20 seeds included.
