# Veepath review table

Each finding of the plan's design review (R1 to R13), the test or run that shows it handled, and
that run's result as far as it was run. "Not run yet" means exactly that. Figures name their run
and say whether they come from the schematic (transistor netlists, no layout), an extracted layout
or the model; nothing here is extracted yet, and the model is not built yet.

| id | finding | fix in the circuit | test or run | result |
|---|---|---|---|---|
| R1 | Cs = Ci halves the path gain | netlist/vp_caps.spice: Cs = 20 units, Ci = 10 units (Cs = 2 Ci); top-plate sharing gives +-Cs u/2 | path bench (benches/path.sp, g_p per polarity); impulse gain_a, gain_b | path bench not run yet at its full length (README, "CI time"); RECORDED_R1 |
| R2 | one sign line for both paths makes 45 kHz come out at 55 kHz | vp_clkgen: a Johnson counter whose two flops are the two paths' sign lines sA = not J0, sB = not J1 | tone bench at 45 kHz, own figure at45_image_dbc (<= -30 dBc); clkgen bench order_errors checks the sign table clock by clock | clkgen bench: RECORDED_R2; tone bench not run yet (one run takes hours, README) |
| R3 | the pair's common mode is not held | vp_sw: switched-capacitor common-mode loop per pair (Ch, Cm, five switches): (P+N)/2 loses 5 % a step, P-N untouched, each side's offset stored on its own Cm | make target of 4 000 clocks; tone bench's fs4_line_mv | not run yet |
| R4 | a 220-clock record's fs/4 bin reads the gain low | model/measure.py fits A r^n cos(theta n + phi) to pulsed minus unpulsed records, per path and jointly | tests/test_measure.py::test_record_of_r4 (r = 0.998, fc = 50 150 Hz, 2 mV fs/4 line, 20 mV drift) | passes: r within 1e-4, fc within 10 Hz, gain within 0.1 dB (pytest, this commit) |
| R5 | a pulse aligned to CLK falls across two samples | impulse pulse edges 1.25 us from any CLK edge (benches/impulse.sp, benches/record.sp) | impulse rerun with the pulse moved +-0.5 us | not run yet |
| R6 | hold leakage budgeted at the wrong node voltage | vp_sw: Ci bottom-plate switch 0.15/2.5 um (W/L 0.06); virtual-ground reset switch as a T whose middle sits at VREF | path bench at ff_hot, retention over 50 steps at y = +-0.2 and +-0.05 V | not run yet |
| R7 | wake-up measured at one phase from a clean start | benches/wakeup.sp: PD at a peak of a full-scale burst, release at four CLK phases; residue against a clean wake-up | wakeup bench: t_ready_us, settle_mv, residue_mv | not run yet (four whole-circuit runs; README) |
| R8 | raw PD reaches blocks with different thresholds | vp_pdrx, one Schmitt receiver; only PDI/PDIB reach the bias, OTAs, clock generator and sequencer (netlist/veepath.spice) | make target of PD runts | not run yet; pdrx bench: RECORDED_R8 |
| R9 | no power-on reset | PD high while the supplies ramp (every whole-circuit bench ramps the supplies with PD high); vp_seq reaches the terminal count from any state | sequencer bench from random start states (make seq-check); supply-ramp runs | seq bench: RECORDED_R9 |
| R10 | separate decks per path draw the same mismatch | both paths are separate instances in one deck (netlist/veepath.spice) | image bench, g_A - g_B per seed | not built yet (pending) |
| R11 | bias spread without rhigh's temperature coefficient | OTA sized at ss_cold with vp_bias feeding it | startup bench prints ibias_ua; ota bench settle_err at ss_cold | RECORDED_R11 |
| R12 | model agreement tighter than the leak terms | model not built yet | model bench | not built yet (pending) |
| R13 | CI time not budgeted | whole-circuit benches timed; those that do not fit CI are run by hand (benches/whole.toml) | README, "CI time" | RECORDED_R13 |
