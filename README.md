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
rhigh, and a sequencer synthesised onto sg13g2_stdcell). Nothing is drawn yet, and the behavioural
model has its equations only (model/veepath_model.py), not yet its parameters from block runs.
What is met and what is not is in the table below and in signoff/pending.

```
 VIN ──┬──► PATH A (vp_path: 2 x vp_ota, vp_sw, vp_caps) ──┐
       └──► PATH B (vp_path: 2 x vp_ota, vp_sw, vp_caps) ──┴─► output commutator ─► VOUT
 VREF ─► charge branch (top plates, 4 pF) ; quiet branch (200 kOhm rhigh + 2 pF) ─► OTA inputs
 CLK ──► vp_clkgen: PD gate, Johnson counter (path = J0 xor J1, signs = J0, J1), RC non-overlap
         delays, phase gates ──► all switches ; CKS ──► vp_seq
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

The last command is the impulse bench of the whole circuit at tt; it runs for hours (see "CI time").

## Results

Every figure is from the schematic (transistor netlists with junction areas and estimated wire
loads, no layout); none is extracted, and none is from the model. Each names the
run that made it.

Runs: "CI" is `signoff run signoff/veepath.toml` (its figures are in build/signoff/veepath/report.json
after `bash .ci/run`); "block" is `signoff sim signoff/veepath.toml BENCH --samples 0` at the three
corners; "record" is the whole circuit on transistors in benches/record.sp, one transient a point,
64 clocks after READY (see "Recorded runs"), read by model/measure.py. A record is shorter than
the bench that a row names (207 clocks for the impulse, 201 for the tone), so its figures stand
beside the rows in signoff/pending and do not meet them.

| row or figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| centre frequency, impulse | 49 750 - 50 250 Hz | 50 000.7 | 50 000.6 | 50 046.8 | record (59-clock fit) |
| pole radius, worse path | 0.99 - 1 (stretch 0.998) | 0.99894 (A), B 0.99980 | **1.00052 (A, grows)**, B 0.99990 | 0.99753 (B), A 0.99767 | record (59-clock fit) |
| path gain g_A, g_B (R1) | 1.00 +- 0.02 | 0.9994, 0.9993 | 0.9996, 0.9999 | 0.9929, 0.9956 | record |
| peak gain at fs/4, worse path | >= 30 dB | 53.5 | A: none (grows), B 74.2 | 46.1 | record |
| active supply current | <= 20 uA (stretch 10) | 14.2 | - | - | record |
| READY after PD falls, clean start | <= 40 us | 27.5 | - | - | record (one release phase) |
| power-down current at 105 C | <= 200 nA | 21.2 | 5.7 | 105.5 | CI (powerdown) |
| sequencer leakage at 105 C (stretch, reported) | - | 46.4 | 5.8 | 283.6 | CI (powerdown) |
| OTA phase margin in reset, worst setting | >= 55 deg | 61.0 | 64.4 | 55.6 | CI (stability) |
| bias start-up | <= 10 us | 4.05 | 6.68 | 1.85 | CI (startup) |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | CI (seq) |
| flow: route violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 3998.4, 0.135 | | | CI (flow) |
| OTA A0, worst over 0.1-0.5 V out (budget) | >= 70 dB | 65.9 | 75.8 | 48.0 | block (ota) |
| OTA GBW, slew with its load (budget at ss_cold) | >= 1.5 MHz, 0.5 V/us | 8.7, 1.15 | 6.3, 0.65 | 11.4, 2.12 | block (ota) |
| OTA supply current (budget 2.8 uA at tt) | - | 3.24 | 1.55 | 7.36 | block (ota) |
| bias current | - | 0.359 | 0.173 | 0.815 | block (startup) |
| clock generator: non-overlap gaps | 50 - 150 ns | 86 - 109 | 149 - 175 | 42 - 73 | block (clkgen) |
| clock generator: sampling skew A/B, order errors | <= 10 ns, 0 | 0.73, 0 | 0.88, 0 | 0.59, 0 | block (clkgen) |
| clock generator: current clocked, in power-down | <= 0.5 uA, <= 40 nA | 0.44, 1.1 nA | 0.34, 0.4 nA | 0.67, 48.5 nA | block (clkgen) |
| PD receiver: thresholds rise/fall, hysteresis | - | 0.80/0.50 V, 306 mV | 0.76/0.41 V, 348 mV | 0.84/0.55 V, 288 mV | block (pdrx) |

Not yet measured on the whole circuit: the tone bench's 200-clock run (function_typical). A
64-clock tone record at tt (1 mV at 50 kHz, 45 degrees at the sampling edges) reads 27.0 dB over
clocks 24 to 63, still building up with both paths alike; at r = 0.999 the same build-up over the
bench's clocks 120 to 199 would be about 38 dB, an estimate from the record and not a figure of
the row. Also not yet measured: the wake-up from a full-scale burst at four release phases, the
20-seed mismatch runs, the image and noise rows (model), the drawn path. Review R5 at tt: moving
the impulse 0.5 us earlier or later moved the peak gain by -0.008 and +0.076 dB and the centre
frequency by under 0.001 Hz (records, 64 clocks). The record at ss_cold shows the first cut's worst fault: path A's pole lies outside the unit circle
(radius 1.00052 from its own samples; path B 0.99990; the joint fit of both paths reads 0.99988 and
would have hidden it, which is the second review's case 1). The record at tt also shows: with VIN
at VREF, path A's +y output drifts from 0.314 to 0.282 V over 60 clocks (common mode settling under
its loop, review R3), and the fs/4 line reads 3.7 mV over clocks 24 to 63.

## CI time

Review finding R13: the architecture counts about 30 whole-circuit runs of 220 clocks a CI run,
which fits 30 minutes on 8 cores only if one run takes 4 minutes or less. Timed here (one ngspice
thread a run, CPU time, schematic netlists, [spice] options of signoff/veepath.toml):

| run | circuit time | CPU time | s per us |
|---|---|---|---|
| whole circuit at tt, 100 us from power-up (scratch deck, impulse stimulus) | 100 us | 12.6 min | 7.6 |
| record at tt, pulse = 0 and tone runs | 362.5 us | 46.8 min | 7.7 |
| record at tt, pulse = 0.2 V | 362.5 us | 52 min | 8.6 |
| record at ss_cold, pulse = 0.2 V | 362.5 us | 57 min | 9.4 |
| powerdown bench, three corners at 105 C (in CI) | 280 us | 6.5 min each | 1.4 |

So one impulse run of the plan (two 207-clock transients, 2 x 1072.5 us) takes about 5 h at tt
and 5.6 h at ss_cold, measured per us on the 64-clock records and scaled; the plan's whole set
(impulse at three corners and 20 seeds, tone, wakeup at three corners, path bench) is more than
100 h of CPU, some 15 h on 8 cores, against CI's 120 minutes. CI therefore runs what fits:

| in CI | runs | wall time |
|---|---|---|
| make seq (Yosys), make test (pytest) | 1 | under 1 min |
| ota, stability, startup benches, three corners | 9 | under 1 min |
| seq bench (Verilator, Icarus) | 1 | under 1 min |
| flow (ORFS, ihp-sg13g2, NUM_CORES = 2) | 1 | about 1.5 min |
| powerdown, three corners at 105 C | 3 | about 7 min |
| whole CI (bash .ci/run on a clean clone, empty HOME, 8 cores) | | 425 to 516 s |

The impulse, tone, wakeup and path benches are in benches/whole.toml and run by hand
(`make whole BENCH=impulse CORNER=tt`); their rows stand in signoff/pending with the recorded
figures. docs/notes/whole-simulation-time.md has the profile and what to try next.

## Recorded runs

The whole circuit on transistors (schematic), benches/record.sp, 64 clocks after READY, by

    signoff sim benches/whole.toml record --corner tt --samples 0 --at pulse=0,0.2 --out build/rec_imp
    signoff sim benches/whole.toml record_tone --corner tt --samples 0 --at amp=1e-3 --out build/rec_tone45
    python3 model/measure.py impulse --pulsed build/rec_imp/spec/record/tt_pulse_0.2/vout.txt \
        --unpulsed build/rec_imp/spec/record/tt_pulse_0.0/vout.txt --period 5e-6 \
        --first-edge 37.505e-6 --lead 0.2e-6 --first 5 --count 59 --pulse 0.2

and the same at ss_cold and ff_hot (--corner, --out build/rec_ss, build/rec_ff); review R5 with
`--at pulse=0.2 --at tp1=60.75u --at tp2=68.25u` (and 61.75u, 69.25u); the tone read by
`python3 model/measure.py tone --run build/rec_tone45/spec/record_tone/tt_amp_0.001/vout.txt --idle
build/rec_imp/spec/record/tt_pulse_0.0/vout.txt --period 5e-6 --first-edge 37.505e-6 --lead 0.2e-6
--first 24 --count 40 --amp 1e-3 --freq 50e3`.

## Layout of the repository

- netlist/: one block a file (vp_ota, vp_bias, vp_sw, vp_caps, vp_clkgen, vp_pdrx, vp_path, veepath)
- rtl/vp_seq.sv and rtl/json2spice.py: the sequencer and the writer of its SPICE netlist
- benches/: ngspice decks; benches/whole.toml holds the whole-circuit benches that CI does not run
- model/measure.py: the measurements that the whole-circuit benches call; tests/: its tests and the
  sequencer's benches
- flow/: the sequencer's stock OpenROAD flow (ihp-sg13g2)
- signoff/: the configuration, the locked limits and the pending list
- docs/review.md: the design review's findings and their runs; docs/notes/: design failures met;
  doc/design_review.rst: cases of the second review of the plan
