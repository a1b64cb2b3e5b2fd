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
model is not built yet. What is met and what is not is in the table below and in signoff/pending.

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
    make test                                             # the tests (pytest of model/measure.py)
    make seq && signoff sim benches/whole.toml impulse --corner tt --samples 0   # the main job

The last command is the impulse bench of the whole circuit at tt; it runs for hours (see "CI time").

## Results

Every figure is from the schematic (transistor netlists with junction areas and estimated wire
loads, no layout); none is extracted, and none is from the model (not built yet). Each names the
run that made it. RESULTS_TABLE

## CI time

RESULTS_CI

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
