# Veepath review table

Each finding of the plan's design review (R1 to R13), the test or run that shows it handled, and
that run's result as far as it was run. "Not run yet" means exactly that. Figures name their run
and say whether they come from the schematic (transistor netlists, no layout), an extracted layout
or the model; nothing here is extracted yet, and the model is not built yet.

| id | finding | fix in the circuit | test or run | result |
|---|---|---|---|---|
| R1 | Cs = Ci halves the path gain | netlist/vp_caps.spice: Cs = 20 units, Ci = 10 units (Cs = 2 Ci); top-plate sharing gives +-Cs u/2 | path bench (benches/path.sp, g_p per polarity); impulse gain_a, gain_b | record at tt (whole circuit, 64 clocks, schematic): g_A = 0.9994, g_B = 0.9993; path bench not run yet (about 2 h a corner) |
| R2 | one sign line for both paths makes 45 kHz come out at 55 kHz | vp_clkgen: a Johnson counter whose two flops are the two paths' sign lines sA = not J0, sB = not J1 | tone bench at 45 kHz, own figure at45_image_dbc (<= -30 dBc); clkgen bench order_errors checks the sign table clock by clock | clkgen bench: order_errors = 0 at tt, ss_cold and ff_hot (signoff sim, block; it checks SP/SN and RP/RN against the sign table in clocks 0 to 8); tone bench not run yet (hours a run, README) |
| R3 | the pair's common mode is not held | vp_sw: switched-capacitor common-mode loop per pair (Ch, Cm, five switches): (P+N)/2 loses 5 % a step, P-N untouched, each side's offset stored on its own Cm | make target of 4 000 clocks; tone bench's fs4_line_mv | not run yet |
| R4 | a 220-clock record's fs/4 bin reads the gain low | model/measure.py fits A r^n cos(theta n + phi) to pulsed minus unpulsed records, per path and jointly | tests/test_measure.py::test_record_of_r4 (r = 0.998, fc = 50 150 Hz, 2 mV fs/4 line, 20 mV drift) | passes: r within 1e-4, fc within 10 Hz, gain within 0.1 dB (make test, in CI) |
| R5 | a pulse aligned to CLK falls across two samples | impulse pulse edges 1.25 us from any CLK edge (benches/impulse.sp, benches/record.sp) | impulse rerun with the pulse moved +-0.5 us | records at tt (64 clocks, schematic): peak gain moved -0.008 and +0.076 dB, fc under 0.001 Hz; not run at the other corners |
| R6 | hold leakage budgeted at the wrong node voltage | vp_sw: Ci bottom-plate switch 0.15/2.5 um (W/L 0.06); virtual-ground reset switch as a T whose middle sits at VREF | path bench at ff_hot, retention over 50 steps at y = +-0.2 and +-0.05 V | not run yet |
| R7 | wake-up measured at one phase from a clean start | benches/wakeup.sp: PD at a peak of a full-scale burst, release at four CLK phases; residue against a clean wake-up | wakeup bench: t_ready_us, settle_mv, residue_mv | not run yet (four whole-circuit runs of hours each; README); a clean wake-up in the tt record raised READY 27.5 us after PD fell |
| R8 | raw PD reaches blocks with different thresholds | vp_pdrx, one Schmitt receiver; only PDI/PDIB reach the bias, OTAs, clock generator and sequencer (netlist/veepath.spice) | make target of PD runts | runt runs not built yet; pdrx bench (block): hysteresis 306, 348, 288 mV at tt, ss_cold, ff_hot |
| R9 | no power-on reset | PD high while the supplies ramp (every whole-circuit bench ramps the supplies with PD high); vp_seq reaches the terminal count from any state | sequencer bench from random start states (make seq-check); supply-ramp runs | make seq-check: failures = 0 (Verilator, 20 000 random events, 2 485 random start states including illegal ones), unknown_outputs = 0 (Icarus, kit cell models); supply-ramp runs: each whole-circuit record ramps the supplies with PD high and READY rises 27.5 us after PD falls at tt |
| R10 | separate decks per path draw the same mismatch | both paths are separate instances in one deck (netlist/veepath.spice) | image bench, g_A - g_B per seed | not built yet (pending) |
| R11 | bias spread without rhigh's temperature coefficient | OTA sized at ss_cold with vp_bias feeding it | startup bench prints ibias_ua; ota bench settle_err at ss_cold | startup bench (block): bias current 0.359, 0.173, 0.815 uA at tt, ss_cold, ff_hot (x0.48 and x2.27); ota bench settle_err 7.5e-4 at ss_cold (limit 1e-3), GBW 6.3 MHz, slew 0.65 V/us there |
| R12 | model agreement tighter than the leak terms | model not built yet | model bench | not built yet (pending) |
| R13 | CI time not budgeted | whole-circuit benches timed; those that do not fit CI are run by hand (benches/whole.toml) | README, "CI time" | timed: the whole circuit simulates at about 8 s of CPU per us at tt, so an impulse run takes about 5 h; CI runs what fits and the long benches stand in benches/whole.toml (README, "CI time") |
