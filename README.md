# Veepath

Veepath is a hard-macro switched-capacitor bandpass resonator, H(z) = z^-1 / (1 + z^-2), centred at
fs/4: 50 kHz from a 200 kHz clock. It is meant for the receive path of an ultrasonic level and
proximity sensor on IHP SG13G2, at 1.2 V and about 10 uA, with power-down and a wake-up sequencer
that raises READY a known number of clocks after PD falls. The technique is the low-voltage
integrating two-path (I2P) resonator of "Low-Voltage Switched-Capacitor Resonators" (Keskin, Moon,
Temes), section 6: four single-ended two-stage OTAs under unity-gain reset, as two paths of a
pseudo-differential integrator pair each, with input and output commutated every two clocks; no
one-clock error term reaches the denominator, so the centre frequency is set by the divider
("Switched-capacitor resonators under op-amp imperfections", section 7). Every switch is one NMOS
at a node near 0.3 V.

This is a first cut at transistor level (hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and
rhigh, and a sequencer synthesised onto sg13g2_stdcell). One path is drawn (layout/vp_path.py,
`make layout`): it passes DRC and LVS, and its extraction meets the path's own rows
(signoff/vp_path.toml), but the whole circuit still simulates the schematic path. The behavioural
model (model/veepath_model.py) takes its parameters and its noise estimate from short block runs
(the model bench), and the image bench reads each seed's path mismatch from a two-path deck; both
run by hand for now. The resonator's own whole-circuit rows (impulse, tone, wake-up) do not run in
CI: a 200-clock transient of the whole macro takes about 3 h here (see "CI time"). What is met and
what is not is in the table below and in signoff/pending.

```
 VIN ──┬──► PATH A (vp_path: 2 x vp_ota, vp_sw, vp_caps) ──┐
       └──► PATH B (vp_path: 2 x vp_ota, vp_sw, vp_caps) ──┴─► output commutator ─► VOUT
 VREF ─► charge branch (top plates, 4 pF) ; quiet branch (200 kOhm rhigh + 2 pF) ─► OTA inputs
 CLK ──► vp_clkgen: PD gate (released while CLK is low), Johnson counter (path = J0 xor J1,
         signs = J0, J1), RC non-overlap delays, phase gates ──► all switches
         CKS (stopped once READY is high) ──► vp_seq
 PD ─► vp_pdrx (Schmitt) ─► PDI ─┬─► vp_bias (beta multiplier, start-up, power-down) ─► NB, PB
                                 ├─► vp_ota x4 power-down, vp_clkgen gating
                                 └─► vp_seq (sg13g2_stdcell): reset sync, count ─► HOLD, READY
```

Ports: VDDA, VDDD (sequencer only), VSS, CLK, PD (1 = sleep; must be high while the supplies ramp:
there is no power-on reset inside), VIN and VREF (0.3 V), VOUT (0.3 V +- 0.2 V, valid in the second
half of each clock), READY.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed stands on the pending list, signoff/pending, which CI prints. The locked rows of the
specification are in signoff/veepath.limits.toml (an equal copy of the locked file), included by
signoff/veepath.toml.

Set-up, from a clone on this kind of machine (the IHP kit in $PDK_ROOT, ORFS in $FLOW_HOME):

    bash .ci/run                                          # everything CI does
    make test                                             # the tests (pytest: model/)
    make whole BENCH=impulse CORNER=tt                    # the main job

The last command is the impulse bench of the whole circuit at tt, two 207-clock transients side by
side (benches/whole.sh); it is not in CI yet (see "CI time").

## Results

Figures are from the schematic (transistor netlists with junction areas; estimated wire loads on
every block but the drawn path) unless the row says "extracted" (the drawn path in
`signoff run signoff/vp_path.toml`) or "model" (the model bench's block runs). Each names the run
that made it.

Runs: "CI" is `signoff run signoff/veepath.toml` (its figures are in build/signoff/veepath/report.json
after `bash .ci/run`); "block" is `signoff sim signoff/veepath.toml BENCH` at each corner; "record"
is the whole circuit on transistors in benches/record.sp, one transient a point, 64 clocks after
READY, under the configuration's options (see "Recorded runs"), read by model/measure.py with the
fit's common-mode term; "by hand" is a bench of benches/whole.toml run once with `signoff sim
benches/whole.toml BENCH --corner tt --schematic --samples 0`. The records were made before the V6, V9 and V3 changes of the netlists,
which act only in HOLD and on PD's edges. The per-path fit does not settle near fs/4 on these
records (doc/notes/impulse-fit-near-fs4.md); the joint fit and the samples agree with each other. A record is shorter than the bench that a row names (207 clocks for the
impulse, 201 for the tone), so its figures stand beside the rows in signoff/pending and do not
meet them.

| row or figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| centre frequency, impulse | 49 750 - 50 250 Hz | 50 000.25 | 49 999.99 | 50 046.05 | record (59-clock fit) |
| pole radius, joint fit of both paths | 0.99 - 1 (stretch 0.998) | 0.99977 | 0.99987 | 0.99578 | record (59-clock fit) |
| pole radius, per-path fit A, B (not settled) | 0.99 - 1 | 0.99866, 0.99900 | 1.00009, 0.99954 | 0.98661, 1.00163 | record (59-clock fit) |
| path gain g_A, g_B (R1) | 1.00 +- 0.02 | 0.9993, 0.9995 | 0.9996, 1.0004 | 0.9889, 0.9944 | record |
| peak gain at fs/4, joint radius and worse gain | >= 30 dB | 66.6 | 71.7 | 41.4 | record |
| active supply current | <= 20 uA (stretch 10) | 14.18 | 6.95 | 32.26 | record |
| READY after PD falls, clean start | <= 40 us | 27.5 | 27.5 | 27.5 | record (one release phase) |
| READY after PD falls, worst of four release phases after a burst | <= 40 us | 29.98 | 29.99 | 29.98 | wakeup bench by hand (benches/whole.toml) |
| OTA outputs at READY against reset, worst of four phases | <= 5 mV | 0.0004 | 0.0006 | 0.0016 | wakeup bench by hand |
| drawn path: gain g_p, one 0.2 V step (own row) | 0.98 - 1.02 | 0.9920 | 0.9929 | 0.9886 | extracted, signoff/vp_path.toml |
| drawn path: loss mu_p a step over four clocks (own row; stretch 0.004) | <= 0.0199 | 0.00054 | 0.00029 | 0.00428 | extracted, signoff/vp_path.toml |
| drawn path: area | - | 22 334 um2 (210.1 x 106.3 um) | | | layout |
| 50 kHz tone, gain after 200 clocks | >= 30 dB | 37.97 | - | - | tone bench by hand (tone run at a 50 ns largest step, idle run at 45 ns) |
| image at 55 kHz for 45 kHz in, worst of 20 seeds | <= -40 dBc | -62.35 | - | - | image bench by hand (model with each seed's measured g and delta) |
| noise 49 to 51 kHz, input-referred (estimate) | <= 50 uV rms | 57.9 | 50.0 | 65.5 | model bench by hand, block part (.noise and kT/C) |
| model's own peak gain at fs/4 | - | 68.8 | 77.0 | 45.0 | model bench by hand (model) |
| path gain g, loss mu a step, the model's parameters (0.2 V, both signs) | - | 0.99931, 3.5e-4 / 3.6e-4 | 0.99960, 1.1e-4 / 1.0e-4 | 0.99667, 5.5e-3 / 5.5e-3 | model bench by hand: 8-step path runs on the schematic |
| power-down current at 105 C | <= 200 nA | 25.9 | 6.9 | 129.0 | CI (powerdown) |
| sequencer leakage at 105 C (stretch, reported; five flops) | - | 40.0 | 5.0 | 244.3 | CI (powerdown) |
| VREF pin in HOLD, last 7 us (own row, V6) | <= 0.5 mV | 0.003 | 0.002 | 0.007 | CI (hold) |
| hold caps Ch from their outputs as HOLD ends (own row, V3) | <= 5 mV | 0.0 | 0.0 | 0.0 | CI (hold) |
| OTA phase margin in reset, worst setting | >= 55 deg | 61.7 | 65.2 | 56.1 | CI (stability) |
| bias start-up | <= 10 us | 4.00 | 6.56 | 1.82 | CI (startup) |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | CI (seq) |
| flow: route violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 3998.4, 0.135 | | | CI (flow) |
| OTA A0, worst over 0.1-0.5 V out (budget) | >= 70 dB | 65.9 | 75.8 | 48.0 | block (ota) |
| OTA GBW, slew with its load, Ci through its hold switch (budget at ss_cold) | >= 1.5 MHz, 0.5 V/us | 16.7, 1.48 | 11.7, 0.67 | 21.5, 3.16 | block (ota) |
| OTA phase margin, integrating loop with the hold switch (V7) | - | 82.8 | 90.2 | 67.6 | block (stability) |
| OTA supply current (budget 2.8 uA at tt) | - | 3.24 | 1.55 | 7.36 | block (ota) |
| bias current | - | 0.359 | 0.173 | 0.815 | block (startup) |
| clock generator: non-overlap gaps | 50 - 150 ns | 85.4 - 110.6 | 152.3 - 178.3 | 41.8 - 74.0 | block (clkgen) |
| clock generator: sampling skew A/B, order errors | <= 10 ns, 0 | 1.0, 0 | 1.26, 0 | 0.75, 0 | block (clkgen) |
| clock generator: current clocked, in power-down | <= 0.5 uA, <= 40 nA | 0.48, 1.3 nA | 0.37, 0.4 nA | 0.73, 58.8 nA | block (clkgen) |
| PD receiver: hysteresis, PDI 10-90 % rise with its 1 pF | - | 311 mV, 6.3 ns | 361 mV, 7.1 ns | 291 mV, 5.9 ns | block (pdrx) |

Not yet measured on the whole circuit: the tone bench's 200-clock runs (function_typical), the
wake-up at ss_cold, the 20-seed mismatch runs, the image and
noise rows (model), the drawn path. Every record raised READY 37.5 us after the supply ramp,
27.5 us after PD falls, at every corner under the configuration's options, and so did a 137.5-us
scratch run at tt under the relaxed set (the logic counts the same).

## CI time

One whole-circuit transient costs, under the configuration's options (gear, reltol 1e-4, trtol 1,
vntol 1e-5, chgtol 1e-15), about 1 300 time points a clock: the 64-clock records at tt took about
58 minutes each with eight runs side by side on this 8-core machine (362.5 us, about 9.6 s a us).
A 200-clock impulse or tone run is therefore about 3 h, and the impulse at three corners and 20
seeds is far beyond CI's 120 minutes. Every looser set of options tried, also one switched in only after READY, stopped
with "timestep too small" within 200 clocks: the kit's MOS model has no Newton limiting in ngspice,
so a step across a logic edge can throw a logic node to volts, and ngspice retries from there until
the solution is NaN (doc/notes/newton-overshoot-stack-nodes.md, doc/notes/long-run-options.md). A
PSP evaluation costs about 9 us and a time point about 4.6 iterations over some 600 MOS. Timed (schematic, one ngspice thread a run):

| run | circuit time | wall time a run | s per us |
|---|---|---|---|
| record at tt, configuration's options, eight runs side by side | 362.5 us | about 58 min | 9.6 |
| powerdown bench in CI, three corners side by side | 280 us | about 12 min | 2.6 |
| wakeup bench at tt, four runs side by side with up to five more whole-circuit runs and CI | 280 us | 50 to 52 min | 10.8 |
| wakeup bench at ff_hot, four runs side by side with two more whole-circuit runs | 280 us | 38 min | 8.2 |
| tone bench at tt, the tone run, with one to eight more whole-circuit runs (and once CI) beside it | 1042.5 us | 181 min | 10.4 |
| tone bench at tt, the idle run (45 ns largest step), up to ten runs beside it | 1042.5 us | 165 min | 9.5 |
| wakeup bench at ss_cold, four runs side by side with up to six more | 280 us | 63 to 64 min | 13.6 |
| image bench at tt, one two-path deck a seed (no sequencer), eight seeds side by side | 77.4 us | about 6 min | about 4.3 |
| path_step on the extracted path, three corners side by side | 92.4 us | about 8 min | about 5 |

CI runs what fits:

| in CI | runs | wall time |
|---|---|---|
| make seq (Yosys), make test (pytest) | 1 | about 3 min |
| stability, startup, hold benches, three corners | 9 | a few minutes |
| seq bench (Verilator, Icarus) | 1 | under 1 min |
| flow (ORFS, ihp-sg13g2, NUM_CORES = 2) | 1 | about 1.5 min |
| powerdown, three corners at 105 C | 3 | about 12 min |
| faults: the logic's planted fault against the seq bench; the T-switch middles on CI against the hold bench (signoff reruns the clean benches first) | 1 + 10 | about 4 min |
| make layout (KLayout), signoff/vp_path.toml: DRC, LVS, extraction, path_step at three corners | 3 | about 9 min |
| whole CI (bash .ci/run on a clean clone, empty HOME, 8 cores, nothing else running) | | 1 190 s (an earlier run 1 382 s) |

The impulse, tone, wakeup and path benches are in benches/whole.toml and run by hand
(`make whole BENCH=impulse CORNER=tt`); their rows stand in signoff/pending with the recorded
figures. doc/notes/whole-simulation-time.md has the profile.

## Recorded runs

The whole circuit on transistors (schematic), benches/record.sp, 64 clocks after READY, by
`signoff sim benches/whole.toml record --corner CORNER --samples 0 --at pulse=0,0.2 --at loose=0`
(the configuration's options), each pair read with

    python3 model/measure.py impulse --period 5e-6 --first-edge 37.505e-6 --lead 0.2e-6 \
        --first 5 --count 59 --pulse 0.2 --pulsed .../pulse_0.2/vout.txt --unpulsed .../pulse_0.0/vout.txt

`make tolerance-study` runs the same at tt and ss_cold with loose = 0 and 1 and reads all four; with
loose = 1 (reltol and vntol at their defaults) the records stopped with "timestep too small", so
that half of the study, and the make target, fail (doc/notes/long-run-options.md).

## Layout of the repository

- netlist/: one block a file (vp_ota, vp_bias, vp_sw, vp_caps, vp_clkgen, vp_pdrx, vp_path, veepath)
- rtl/vp_seq.sv and rtl/json2spice.py: the sequencer and the writer of its SPICE netlist
- benches/: ngspice decks; benches/whole.sh runs one whole-circuit deck several times side by side
  for a command bench; benches/whole.toml holds the whole-circuit benches that CI does not run
- model/measure.py: the measurements that the whole-circuit benches call; model/veepath_model.py,
  model/model_bench.py and model/image.py: the behavioural model and its benches' steps; tests/:
  their tests and the sequencer's benches
- layout/vp_path.py: the drawn path (`make layout`); signoff/vp_path.toml judges it
- flow/: the sequencer's stock OpenROAD flow (ihp-sg13g2)
- signoff/: the configuration, the locked limits and the pending list
- doc/datasheet.md, with its plots (doc/plots.py); doc/design_review.rst: the review findings (R1 to R13, case 1, V1 to V9) with their runs;
  doc/notes/: design failures met
