# Veepath datasheet

Veepath is a switched-capacitor bandpass resonator for the receive path of an ultrasonic sensor,
built as a hard macro on IHP SG13G2 at 1.2 V. It samples VIN against VREF at the rising edge of
every CLK period and gives a single-ended output VOUT whose transfer from the input samples is

    H(z) = z^-1 / (1 + z^-2)

with its pole pair at fs/4: 50 kHz from a 200 kHz clock, set by the clock divider and not by
capacitor ratios. The resonator is two-path and integrating (I2P): four single-ended two-stage OTAs
under unity-gain reset form two pseudo-differential integrator pairs, each active every other
clock, with input and output commutated every two clocks ("Low-Voltage Switched-Capacitor
Resonators", section 6). Finite OTA gain and settling lower the pole radius but do not move the
centre frequency ("Switched-capacitor resonators under op-amp imperfections", section 7).

A power-down pin stops every current path. On release, a sequencer keeps the paths in reset for a
fixed number of clocks while the bias and the OTAs settle, then raises READY.

This issue of the datasheet holds the whole circuit's figures with both drawn paths extracted and
the gate-delay clock generator, and the model's first figures. The tt impulse run stops in
simulation ("timestep too small" under ngspice's defaults), so the tt figures of the impulse come
from 64-clock records; signoff/pending lists it with every other open item.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | analog supply: OTAs, bias, switches' drivers, clock generator |
| VDDD | supply | equal to VDDA | sequencer only |
| VSS | ground | 0 V | common ground and substrate |
| CLK | input | CMOS, VDDA | 200 kHz sampling clock, 50 % duty cycle |
| PD | input | CMOS, VDDA | 1 = power-down; Schmitt receiver (about 0.3 V hysteresis) |
| VIN | input | 0.3 V common mode | signal input, sampled on 2 pF per half-path |
| VREF | input | 0.3 V | reference; drives the sampling top plates and, through an internal 200 kOhm and 2 pF filter, the OTA inputs |
| VOUT | output | 0.3 V +- 0.2 V at 27 C; lower at 105 C (below) | resonator output, valid in the second half of each CLK period |
| READY | output | CMOS, VDDD | 1 = paths released, VOUT valid |

## Timing

- PD must be high while the supplies ramp: there is no power-on reset inside.
- PD is taken by the clock generator only while CLK is low, so the first clock after release is
  always a whole one.
- READY rises on the sixth rising CLK edge after PD falls: 25 to 30 us at 200 kHz, depending on
  the release phase.
- VOUT changes in the first half of each clock (the active path's output is switched to it) and is
  valid for sampling in the second half. A next stage should sample it 0.2 us or more before the
  next rising edge.
- A 50 kHz tone grows about linearly over the first hundreds of clocks (about 40 dB over the
  input after 200 clocks) and settles with a time constant of about 1 / (1 - r) clocks.

## Operating conditions

| condition | minimum | typical | maximum |
|---|---|---|---|
| VDDA, VDDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 105 C |
| CLK frequency | | 200 kHz | |
| VIN, VREF common mode | | 0.3 V | |
| in-band input amplitude | | | 0.2 V over the peak gain |
| VOUT load | | 0.2 pF sampled through an NMOS switch | |

The three corners judged are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow resistors and
capacitors) and ff_hot (ff, 1.32 V, 105 C, fast resistors and capacitors).

At 105 C the hold switches' gate leakage (0.9 nA at ff_hot, ota bench, schematic) pulls each path's
common mode below 0.3 V, so a swing near 0.2 V below 0.3 V leaves VOUT's range there, and the
in-band input must be smaller.

## Results

"Sign-off" is `signoff run signoff/veepath.toml` (3 609 s, in the working tree on this circuit; CI
runs the same) and "CI" the same from an earlier CI run: the whole circuit on transistors, both paths the
drawn path's extraction, the sequencer co-simulated from its synthesised netlist (its transistors
in the power-down figures); "block" is one bench of it run alone (`signoff sim`); "by hand" a bench
of benches/whole.toml. The other blocks are schematics with junction areas and estimated wire
loads.

| figure | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| centre frequency | 49 750 to 50 250 Hz | 50 000 (64 clocks) | 50 000 | 50 000 | extracted paths, sign-off (impulse); tt from the tolerance study's mismatch deck |
| pole radius, path A / path B | 0.99 to 1 | 0.99969 / 0.99950 (64 clocks) | 0.999809 / 0.999726 | 0.997399 / 0.996765 | extracted paths, sign-off (impulse); tt as above |
| peak gain at fs/4, worse path | at least 30 dB | 59.97 (64 clocks) | 65.16 | 43.84 | extracted paths, sign-off (impulse); tt as above |
| active supply current (VDDA) | at most 20 uA (stretch 10) | 14.0 | 6.82 | 31.62 | extracted paths, sign-off (impulse) |
| 50 kHz tone, gain after 200 clocks | at least 30 dB | 37.25 | | | extracted paths, sign-off (tone) |
| wake-up time, worst of four release phases | at most 40 us | 29.98 | 29.99 | 29.98 | extracted paths, sign-off (wakeup) |
| OTA outputs against reset at READY | at most 5 mV | 0.0005 | 0.0109 | 0.0014 | extracted paths, sign-off (wakeup) |
| power-down current at 105 C, sequencer apart | at most 200 nA | | | 128.9 | block (powerdown) |
| sequencer leakage at 105 C | reported | | | 244.7 | block (powerdown) |
| OTA phase margin in reset | at least 55 deg | 61.7 | 65.2 | 56.1 | schematic OTA, CI |
| bias start-up | at most 10 us | 4.00 | 6.56 | 1.82 | schematic, CI |
| image at 55 kHz for 45 kHz in, worst of 20 seeds | at most -40 dBc | -62.35 | | | model with each seed's schematic mismatch (RC clock generator), by hand |
| noise 49 to 51 kHz, input-referred | at most 50 uV rms | 57.9 | 48.5 | 66.1 | model (estimate from .noise of phase 1 and of reset, and kT/C), block runs by hand |

The OTA's reset phase margin at ff_hot (56.1 deg) is the smallest margin met. The active current
at tt misses the 10 uA stretch goal. The noise estimate misses its row at tt and ff_hot
(doc/notes/noise-estimate-per-sampling-event.md).

## Curves

![impulse response at tt](impulse_tt.png)

The impulse response at tt of the first circuit (RC clock generator, schematic paths): VOUT of a
run with a 0.2 V pulse on VIN less that of a run without, sampled 0.2 us before each rising edge,
with the envelope of the joint fit (64-clock record of benches/record.sp). It is not redrawn for
the present circuit yet.

![50 kHz tone at tt](tone_tt.png)

A 1 mV tone at 50 kHz of the first circuit, VOUT less the idle run's, over the 200 clocks of the
tone bench (schematic, RC clock generator, by hand): 37.97 dB over clocks 120 to 199. The present
circuit reads 37.48 dB (extracted paths, block run).

Both plots are written by doc/plots.py from the runs' VOUT records
(`python3 doc/plots.py impulse PULSED UNPULSED OUT`, `python3 doc/plots.py tone TONE IDLE OUT`).
The drawn path is in vp_path_layout.png, written by layout/vp_path.py with `-rd png=1`.

## Power

The macro draws 14.0 uA at tt from VDDA while clocked and awake (impulse bench, clocks 10 to 206),
of which the four OTAs take about 13 uA (3.24 uA each, ota bench) and the clock generator 0.25 uA
(clkgen bench). In power-down with the clock stopped it draws 128.9 nA at ff_hot (105 C) from
VDDA; the sequencer's own leakage from VDDD is reported apart (244.7 nA at ff_hot, 105 C).

## Area

One path is drawn (layout/vp_path.py): 210.1 x 106.3 um, 22 334 um2, with its 64 capacitor units
in a 10 x 10 array with a ring of dummies. Two paths take about 0.045 mm2; with the clock
generator, bias, PD receiver, sequencer and the VREF filter (about 4 000 um2 of MIM) we estimate
the macro at about 0.06 mm2. Its extraction (signoff/vp_path.toml, path_step) reads a path gain of 0.9920 and
a loss of 0.00056 a step at tt with the gate-delay clock generator.
