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
`make layout`): it passes DRC and LVS, its extraction meets the path's own rows
(signoff/vp_path.toml), and both paths of every whole-circuit bench are that extraction. The
whole-circuit rows (impulse at three corners, the 20-seed mismatch run, the 50 and 45 kHz tones,
the wake-up at three corners) run in CI. They are affordable because the clock generator makes
its non-overlap from gate delays, the sequencer is co-simulated in Icarus, and the decks run at
ngspice's default tolerances between the supply ramp, the PD edges and the wake-ups ("Simulation
time"). The behavioural model (model/veepath_model.py) and the image bench still run by hand. What
is met and what is not is in the table below and in signoff/pending.

```
 VIN ──┬──► PATH A (vp_path: 2 x vp_ota, vp_sw, vp_caps) ──┐
       └──► PATH B (vp_path: 2 x vp_ota, vp_sw, vp_caps) ──┴─► output commutator ─► VOUT
 VREF ─► charge branch (top plates, 4 pF) ; quiet branch (200 kOhm rhigh + 2 pF) ─► OTA inputs
 CLK ──► vp_clkgen: PD gate (enabled only while CLK is low), toggle flop (path), a Johnson
         pair of sign latches, slow-rise gate delays, phase gates ──► all switches
         CKS (stopped once READY is high) ──► vp_seq
 PD ─► vp_pdrx (Schmitt) ─► PDI ─┬─► vp_bias (beta multiplier, start-up, power-down) ─► NB, PB
                                 ├─► vp_ota x4 power-down, vp_clkgen gating
                                 └─► vp_seq (sg13g2_stdcell): reset sync, count ─► HOLD, READY
```

Ports: VDDA, VDDD (sequencer only), VSS, CLK, PD (1 = sleep; must be high while the supplies ramp:
there is no power-on reset inside), VIN and VREF (0.3 V), VOUT (0.3 V +- 0.2 V at 27 C, valid in the
second half of each clock), READY. At 105 C the hold switches' gate leakage (0.9 nA at ff_hot, ota
bench, schematic) pulls each path's common mode below 0.3 V, so a swing near 0.2 V below 0.3 V
leaves VOUT's range there, and the in-band input must be smaller.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed stands on the pending list, signoff/pending, which CI prints. The locked rows of the
specification are in signoff/veepath.limits.toml (an equal copy of the locked file), included by
signoff/veepath.toml.

Set-up, from a clone on this kind of machine (the IHP kit in $PDK_ROOT, ORFS in $FLOW_HOME):

    bash .ci/run                                                  # everything CI does
    make test                                                     # the tests (pytest: model/)
    make seq layout                                               # what the benches need built
    signoff sim signoff/veepath.toml impulse --corner tt          # the main job

The last command is the impulse bench of the whole circuit at tt: one 207-clock transient on the
extracted paths, read by model/measure.py states (about 20 minutes).

## Results

Figures come from the whole circuit with both drawn paths extracted (signoff/veepath.toml lists
vp_path with its layout) and every other block on its schematic (transistor netlists with junction
areas and estimated wire loads), unless a row says "schematic" or "model". The sequencer is
co-simulated from its synthesised netlist in every whole-circuit bench but powerdown ("Simulation
time"). Each row names its run: "sign-off" is `signoff run signoff/veepath.toml` on this
circuit in the working tree (3 593 s; figures in build/signoff/veepath/report.json), which
`bash .ci/run` repeats; "CI" is the same from an earlier CI run whose bench this circuit did not
change; "block" is `signoff sim signoff/veepath.toml BENCH` at each corner; "by hand" a bench of
benches/whole.toml.

| row or figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| centre frequency, impulse | 49 750 - 50 250 Hz | 50 000 | 50 000 | 50 000 | sign-off (impulse; no coupling resolved, see pending impulse-fc) |
| pole radius, worse path | 0.99 - 1 (stretch 0.998) | 0.999495 | 0.999728 | 0.996769 | sign-off (impulse) |
| radius of path A, path B | 0.99 - 1 | 0.999690, 0.999495 | 0.999807, 0.999728 | 0.997401, 0.996769 | sign-off (impulse) |
| path gain g_A, g_B | - | 0.9913, 0.9916 | 0.9922, 0.9930 | 1.0014, 1.0050 | sign-off (impulse) |
| peak gain at fs/4, path A, path B | >= 30 dB | 64.06, 59.85 | 68.20, 65.23 | 45.71, 43.85 | sign-off (impulse) |
| active supply current (VDDA; the co-simulated sequencer's clock is stopped after READY) | <= 20 uA (stretch 10) | 14.0 | 6.82 | 31.61 | sign-off (impulse) |
| radius of path A, path B over 64 clocks, 20 seeds | 0.99 - 1 | A 0.99946 - 0.99987, B 0.99925 - 0.99961 | | | sign-off (mismatch) |
| centre frequency over 64 clocks, 20 seeds | 49 750 - 50 250 Hz | 50 000 | | | sign-off (mismatch) |
| 50 kHz tone, gain over the tone's clocks 120 to 199 | >= 30 dB | 37.27 | | | sign-off (tone) |
| fs/4 line of the P/N offsets, VIN at VREF (clocks 0 to 15; the line grows through a burst and is over the 2 mV row later in it) | <= 2 mV (architecture) | 0.46 mV | | | sign-off (tone) |
| 45 kHz tone: gain, and the 55 kHz line against it (own row) | -, <= -30 dBc | 10.42 dB, -27.94 dBc: the fs/4 line of the offsets, which grows through the run, leaks into this DFT line; it is not the image of path mismatch | | | sign-off (tone45) |
| READY after release, worst of four release phases after a burst | <= 40 us | 29.98 | 29.99 | 29.98 | sign-off (wakeup) |
| OTA outputs at READY against reset, worst of four phases | <= 5 mV | 0.0005 | 0.0107 | 0.0014 | sign-off (wakeup) |
| VOUT residue of the burst over 8 clocks after READY, worst phase (own figure) | - | 1.17 mV | 0.94 mV | 0.50 mV | sign-off (wakeup) |
| drawn path: gain g_p, one 0.2 V step (own row) | 0.98 - 1.02 | 0.9919 | 0.9928 | 0.9886 | extracted, path_step (`signoff run signoff/vp_path.toml`) |
| drawn path: loss mu_p a step over four clocks (own row; stretch 0.004) | <= 0.0199 | 0.00059 | 0.00038 | 0.00422 | the same |
| drawn path: area | - | 22 334 um2 (210.1 x 106.3 um) | | | layout |
| image at 55 kHz for 45 kHz in, worst of 20 seeds | <= -40 dBc | -62.35 | - | - | image bench by hand (schematic paths, RC clock generator) |
| noise 49 to 51 kHz, input-referred (estimate) | <= 50 uV rms | 57.9 | 48.5 | 66.1 | model bench by hand, block part (.noise of phase 1 and of reset, and kT/C; schematic); 58.1 at tt with the drawn path's retention runs |
| power-down current at 105 C, sequencer leakage | <= 200 nA, - | | | 128.9, 244.7 | powerdown bench, transistor sequencer (block, ff_hot) |
| VREF pin in HOLD, hold caps at HOLD's end (own rows) | <= 0.5 mV, <= 5 mV | 0.045, 0.0 | | | hold bench (block, tt) |
| OTA phase margin in reset, worst setting | >= 55 deg | 61.7 | 65.2 | 56.1 | CI (stability) |
| bias start-up | <= 10 us | 4.00 | 6.56 | 1.82 | CI (startup) |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | CI (seq) |
| flow: route violations, setup and hold slack | 0, >= 0, >= 0 ns | 0, 3998.4, 0.135 | | | CI (flow) |
| OTA A0, worst over 0.1-0.5 V out (budget) | >= 70 dB | 65.9 | 75.8 | 48.0 | block (ota, schematic OTA) |
| OTA GBW, slew with its load (budget at ss_cold) | >= 1.5 MHz, 0.5 V/us | 16.7, 1.48 | 11.7, 0.67 | 21.5, 3.16 | block (ota, schematic OTA) |
| clock generator: non-overlap gaps (own rows) | 5 - 40 ns | 7.57 - 14.78 | 8.33 - 15.40 | 6.81 - 15.24 | block (clkgen, the configuration's options); rows in CI from now |
| clock generator: latest phase edge after its CLK edge (own row) | <= 40 ns | 30.1 | 34.7 | 27.7 | block (clkgen) |
| clock generator: sampling skew A/B, order errors (own row) | <= 10 ns, 0 | 1.54, 0 | 2.23, 0 | 1.32, 0 | block (clkgen; the same under ngspice's defaults) |
| clock generator: current clocked, in power-down | <= 0.5 uA, <= 40 nA | 0.25, 3.5 nA | 0.20, 1.1 nA | 0.41, 57.9 nA | block (clkgen) |
| clock generator: MOS | <= 180 | 180 | | | netlist/vp_clkgen.spice |
| PD receiver: hysteresis, PDI 10-90 % rise with its 1 pF | - | 311 mV, 6.3 ns | 361 mV, 7.1 ns | 291 mV, 5.9 ns | block (pdrx) |

Path A's state grew at tt and ss_cold while the RN line ran beside VIN in the drawn path; with VIN
shielded both paths decay (doc/notes/vin-coupling-drawn-path.md). Three whole-circuit runs at tt
then stopped with "timestep too small" under ngspice's defaults, where a 4 ns step across the
divider's edge threw Q to -18 V; the decks now put breakpoints 3 and 7 ns into every CLK edge, and
every run goes through (doc/notes/whole-timestep-too-small.md).

## Simulation time

A whole-circuit transient is the costly run: every one of the macro's PSP devices is evaluated at
every Newton iteration. Three things make it affordable.

- The clock generator (180 MOS, 300 before) makes its non-overlap from gate delays, so every phase
  edge lies within 35 ns of the CLK edge that starts it, where ngspice's step is still short; its
  logic nodes hold at least 12.8 fF of gates and wire, and each stack node a 10 fF cap_cmim, since
  the kit's MOS model has no Newton limiting and a 1 fF node can be thrown to volts in one step
  (doc/notes/clkgen-gate-delays.md).
- The sequencer (194 MOS) is co-simulated: d_cosim runs its synthesised netlist in Icarus
  (benches/vp_seq_cosim.spice, `make seq-cosim`), and its outputs reach the clock generator
  through the kit cell's drive resistance and the nets' loads. READY comes within 0.7 ns of the
  transistor sequencer's at three corners. The powerdown bench keeps its transistors, for its
  leakage.
- Each deck runs the configuration's options (reltol 1e-4, trtol 1, vntol 1e-5, chgtol 1e-15)
  through the supply ramp, every PD edge and every wake-up, and ngspice's defaults (reltol 1e-3,
  trtol 7, vntol 1e-6, chgtol 1e-14) in between, with a 50 ns largest step. The switch is `stop
  when time = T`, the transient run from its .tran card, `option` and `resume`; `set xtrtol=7`
  keeps trtol at 7 with the XSPICE devices present (doc/notes/cosim-xtrtol.md), and each deck
  echoes the options it set. A 250 ns largest step lost divider toggles
  (doc/notes/divider-large-step.md).
- A source on a node of its own (VBRK) puts breakpoints 3 and 7 ns into every CLK edge, so that
  ngspice restarts its step just before the logic switches. Without them a 4 ns step across the divider's
  falling edge threw Q to -18 V, and three runs at tt died there
  (doc/notes/whole-timestep-too-small.md).

Cost of each whole-circuit bench, from each run's log: ngspice's "Total analysis time", which
here is the run's wall time (it agrees with the run's own clock), so it grows with the load named
in each row; this build's `rusage cputime` prints nothing. Time points and iterations from
`rusage`.

| bench | circuit time | runs | time points a clock, after / before the switch | iterations a clock after the switch | wall time a run | s a us |
|---|---|---|---|---|---|---|
| impulse, tt / ss_cold / ff_hot (six runs side by side) | 1 072.5 us | 3 | 222 / about 600 | 986 | 1 116 / 1 140 / 1 094 s | 1.04 - 1.06 |
| the same, in a `signoff run` with about 14 runs on 8 cores | 1 072.5 us | 3 | 222 | 986 | 1 437 / 1 439 / 1 408 s | 1.3 |
| mismatch, tt, a seed (about 14 runs on 8 cores) | 357.5 us | 20 | 220 / about 600 | | 544 s | 1.5 |
| wakeup, a release phase, tt / ss_cold / ff_hot (15 runs on 8 cores) | 280 us | 12 | 217 between 40 and 175 us; about 600 before, about 820 after | | 1 120 - 1 185 s | about 4 |
| tone and tone45, tt (3 to 15 runs on 8 cores) | 1 122.5 us | 2 | 222 / about 600 | 1 003 | 1 679 / 1 685 s | 1.5 |
| impulse, ss_cold / ff_hot, `signoff run` with VIN shielded (about 17 runs on 8 cores; the tt run stopped) | 1 072.5 us | 2 | 220 | 982 | 1 379 / 1 354 s | 1.3 |
| tone and tone45, tt, the same `signoff run` | 1 122.5 us | 2 | 218 | 958 | 1 506 / 1 171 s | 1.0 - 1.3 |
| impulse, tt / ss_cold / ff_hot, `signoff run` with the VBRK breakpoints (about 17 runs on 8 cores, three block runs beside them) | 1 072.5 us | 3 | 235 - 242 | 917 - 966 | 1 124 / 1 163 / 1 104 s | 1.0 - 1.1 |
| mismatch, tt, a seed, the same `signoff run` | 357.5 us | 20 | 238 | 953 | 401 - 738 s | 1.1 - 2.1 |
| tone and tone45, tt, the same `signoff run` | 1 122.5 us | 2 | 237 | 928 - 930 | 1 441 / 1 223 s | 1.1 - 1.3 |

The tolerance study (`make tolerance-study`, model/tolerance.py) runs the mismatch deck (64
clocks, no mismatch drawn) and the wakeup bench at tt and ss_cold under the configuration's
options throughout and under the decks' schedule, and compares them: each path's 1 - r^2 within
3 %, fc within 1 Hz, READY within 10 ns, settle_mv within 0.5 mV; it fails where the two arms took
the same time points. Runs with VIN shielded in the drawn path (mismatch deck in build/tol/CORNER,
wakeup bench in build/tol/wakeup-CORNER; 1 - r^2 from measure.py states, time points from each
run's log):

| corner, deck | figure | configuration's options | schedule | difference | met |
|---|---|---|---|---|---|
| tt, mismatch deck | 1 - r^2, path A / path B | 6.342e-4 / 9.864e-4 | 6.269e-4 / 9.941e-4 | 1.1 % / 0.8 % | yes |
| tt, mismatch deck | fc_hz | 50 000 | 50 000 | 0 | yes |
| tt, mismatch deck | time points, ngspice time | 82 460, 1 960 s | 18 750 | 0.23 | - |
| ss_cold, mismatch deck | 1 - r^2, path A / path B | 3.889e-4 / 5.353e-4 | 3.818e-4 / 5.393e-4 | 1.8 % / 0.7 % | yes |
| ss_cold, mismatch deck | fc_hz | 50 000 | 50 000 | 0 | yes |
| ss_cold, mismatch deck | time points, ngspice time | 86 048, 2 074 s | 18 491 | 0.21 | - |
| tt, wakeup bench | READY, settle_mv | 29.98437 us, 0.00049 mV | 29.98437 us, 0.00049 mV | 0.04 ps, 2e-7 mV | yes |
| tt, wakeup bench | time points (four runs) | 213 919 | 111 821 | 0.52 | - |
| ss_cold, wakeup bench | READY, settle_mv | 29.98591 us, 0.01086 mV | 29.98594 us, 0.01088 mV | 0.03 ns, 2e-5 mV | yes |
| ss_cold, wakeup bench | time points (four runs) | 222 243 | 113 774 | 0.51 | - |

So ngspice's defaults between the wake-ups read the same radii, fc and wake-up as the
configuration's options throughout, at a quarter of the time points over the 64-clock records
and half over the wakeup bench. Before VIN
was shielded the same comparison missed path B's 1 - r^2, whose loss and the drift from VIN's
coupling nearly cancelled (doc/notes/vin-coupling-drawn-path.md). These runs predate the VBRK
breakpoints, and the study has not been run again with them.

CI (`bash .ci/run`) runs every whole-circuit bench above in one `signoff run`, after `make seq
layout` and `make test`, then signoff/vp_path.toml. On a clean clone with an empty HOME and 8
cores, the whole of it took 4 062 s (68 minutes) with VIN shielded, of which the spec check of
signoff/veepath.toml 3 476 s (3 609 s in the working tree), and 3 758 s before. On a machine of 2 cores the same runs
would take about four times as long, past CI's 120 minutes.

## Layout of the repository

- netlist/: one block a file (vp_ota, vp_bias, vp_sw, vp_caps, vp_clkgen, vp_pdrx, vp_path, veepath)
- rtl/vp_seq.sv and rtl/json2spice.py: the sequencer and the writer of its SPICE netlist
- benches/: ngspice decks; benches/whole.sh runs one whole-circuit deck several times side by side
  for a command bench (wakeup); benches/vp_seq_cosim.spice and .sv: the co-simulated sequencer;
  benches/whole.toml holds the whole-circuit benches that CI does not run (path, model, image)
- model/measure.py: the measurements that the whole-circuit benches call; model/tolerance.py: the
  tolerance study's comparison; model/veepath_model.py,
  model/model_bench.py and model/image.py: the behavioural model and its benches' steps; tests/:
  their tests and the sequencer's benches
- layout/vp_path.py: the drawn path (`make layout`); signoff/vp_path.toml judges it
- flow/: the sequencer's stock OpenROAD flow (ihp-sg13g2)
- signoff/: the configuration, the locked limits and the pending list
- doc/datasheet.md, with its plots (doc/plots.py); doc/design_review.rst: the review findings (R1 to R13,
  case 1, V1 to V19) with their runs; doc/notes/: design failures met
