Design review
=============

Findings of the reviews of the plan (R1 to R13, and case 1 of the second reading), of the first
circuit (V1 to V9) and of the landed circuit (V10 to V19), each with its failing case, severity,
fix and the run that covers it. Figures
come from the schematic (transistor netlists) unless a row says otherwise: the drawn path's
figures come from its extraction (signoff/vp_path.toml) and the model's from the model bench's
block runs. "Not run yet" means exactly that.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - Cs = Ci halves the path gain: 28 dB peak at r = 0.99
     - serious
     - Cs = 20 units, Ci = 10 units (vp_caps); top plates share charge, +-Cs u/2
     - 64-clock records: g_A, g_B = 0.9993, 0.9995 at tt, 0.9996, 1.0004 at ss_cold, 0.9889,
       0.9944 at ff_hot. Path bench not run yet
   * - R2
     - one sign line for both paths turns 45 kHz into 55 kHz
     - serious
     - sign lines sA = not J0, sB = not J1 from the Johnson counter (vp_clkgen)
     - clkgen bench checks SP/SN and RP/RN clock by clock: order_errors = 0 at tt, ss_cold and
       ff_hot. The 45 kHz tone (tone45 in benches/whole.toml) not run yet
   * - R3
     - the pair's common mode walks out of range in a few thousand clocks
     - serious
     - switched-capacitor common-mode loop per pair (vp_sw)
     - tone bench (extracted paths, sign-off): fs/4 line 0.46 mV over clocks 0 to 15, over 2 mV
       later in a burst; at 105 C hold leakage lowers the common mode; 4 000-clock run not built
   * - R4
     - a 220-clock record's fs/4 bin reads the gain low
     - serious
     - measure.py fits A r^n cos(theta n + phi) to pulsed minus unpulsed samples
     - test_record_of_r4 (r = 0.998, fc = 50 150 Hz, 2 mV line, 20 mV drift) passes in CI
   * - R5
     - a pulse aligned to CLK falls across two samples
     - moderate
     - pulse edges 1.25 us from any CLK edge
     - records at tt on the first clock generator, pulse moved +-0.5 us: -0.008 and +0.076 dB, fc
       under 0.001 Hz. Not rerun since, nor at the other corners
   * - R6
     - hold leakage budgeted at the wrong node voltage
     - serious
     - Ci hold switch 0.15/2.5 um, T reset switch with its middle at VREF
     - path bench at ff_hot not run yet (see V7)
   * - R7
     - wake-up measured at one phase from a clean start
     - moderate
     - wakeup bench: PD at a burst peak, four release phases, residue_mv
     - wakeup bench at tt and ff_hot (schematic, four runs side by side): READY 25.02, 29.98,
       28.75, 26.25 us after release at both (20 ns before and after a rising edge, mid-high,
       mid-low), settle 0.0004 and 0.0016 mV, residue 0.0006 and 0.0003 mV. At ss_cold: READY
       29.99 us at worst, settle 0.0006 mV, residue 0.0032 mV
   * - R8
     - a PD runt reaches the bias but not the sequencer
     - serious
     - one Schmitt receiver vp_pdrx feeds every block
     - pdrx bench: hysteresis 306, 348, 288 mV at tt, ss_cold, ff_hot. Runt runs not built yet
       (see V9)
   * - R9
     - no power-on reset: a counter may lock up
     - moderate
     - PD high while the supplies ramp; every sequencer state reaches reset or the terminal count
     - make seq-check: failures = 0 from 2 485 random start states, unknown_outputs = 0. Every
       whole-circuit bench ramps the supplies with PD high
   * - R10
     - one deck a path draws the same mismatch twice
     - serious
     - both paths are instances of one deck
     - image bench (benches/image_paths.sp, by hand at tt): gain_diff differs in every seed
       (+1.4e-4, -1.14e-3, -2.5e-4, +5.3e-4, +2.6e-4, -9.1e-4 for seeds 1 to 6; -1.52e-3 to
       +7.6e-4 over 20 seeds); image_dbc -81.6 to -62.3 dBc over 20 seeds. Not in CI
   * - R11
     - bias spread without rhigh's tc1
     - serious
     - OTAs sized at ss_cold
     - startup bench: 0.359, 0.173, 0.815 uA at tt, ss_cold, ff_hot; ota bench settle_err
       7.5e-4 at ss_cold
   * - R12
     - model agreement tighter than the leak terms
     - moderate
     - mu from 50-step retention, coupling term in the model
     - model bench (by hand, block part): mu from 8-step retention, 3.5e-4 and 3.6e-4 at tt,
       11 % under a 30-step reading as the loss still grows; kappa not measured (0). The
       transistor part stopped at tt ("timestep too small"), so no peak_err_db yet
   * - R13
     - CI time not budgeted
     - serious
     - README, "CI time"
     - see V1
   * - case 1
     - the impulse excites one path, so a dead path passes
     - serious
     - pulse over two rising edges; measure.py fits each path's radius and gain and prints the
       worse
     - test_weak_path_in_both_orders, test_weak_gain_in_both_orders,
       test_dead_path_fails_the_radius pass in CI
   * - V1
     - a 207-clock run costs 2 to 2.5 h of CPU, so no whole-circuit row runs in CI
     - serious
     - not mended: sequencer clock stopped after READY and five flops in place of six, one rhigh
       for VREFQ, KLU in the long decks, the two runs of the tone and impulse benches side by side
       (benches/whole.sh). Looser options cut the points to 250 to 800 a clock but stop with
       "timestep too small": the kit's OSDI MOS model has no Newton limiting, and a step across a
       logic edge throws a logic node to volts (doc/notes/newton-overshoot-stack-nodes.md)
     - 64-clock records at tt: about 1 300 points a clock, about 9.6 s a us with eight runs side
       by side, so a 200-clock run is about 3 h. Options relaxed after READY: every set tried
       stopped within 200 clocks (doc/notes/long-run-options.md). No whole-circuit row runs in CI
       yet
   * - V2
     - the logic's state depends on the time step
     - serious
     - C2MOS flops with no D-to-Q window; chgtol 1e-15 and trtol 1 kept for the kit's cells
     - doc/notes/logic-default-tolerances.md: clkgen bench order_errors = 0 under the
       configuration's options and under reltol 1e-3; READY at 37.5 us in the whole macro under
       both (records and 137.5-us runs at tt). At ngspice's default chgtol the kit's flops still
       race
   * - V3
     - a common-mode drift reads as a pole outside the unit circle; Ch at 0 V after HOLD
     - serious
     - fit: each impulse fit carries a common-mode term (model/measure.py). Circuit: Ch is joined
       to its OTA output through HOLD as well (CH = RD + HD, vp_clkgen and vp_sw)
     - test_common_mode_drift_is_not_a_pole (the review's drifts, both orders: 0.9999 read as
       0.9999, where the fit without the term read 1.0017). Hold bench (in CI, own row ch_in_hold
       <= 5 mV): Ch within 0.0 mV of its output as HOLD ends at tt, ss_cold, ff_hot; 290.7 mV at tt
       without CH. Records at ss_cold: joint radius 0.99987, where the first cut read path A at
       1.00052; the per-path fit does not settle there (doc/notes/impulse-fit-near-fs4.md)
   * - V4
     - logic nets carry no wire loads
     - moderate
     - estimated loads on every clock-generator and sequencer net and on the phase lines
     - in the netlists (vp_clkgen, rtl/json2spice.py, veepath)
   * - V5
     - two review tables, two doc folders, summary headers
     - minor
     - this one table; doc/notes/; netlists and RTL without summary headers
     - netlist/*.spice and rtl/vp_seq.sv open with their subcircuit or one sentence
   * - V6
     - in HOLD the T-switch middles tie the OTA outputs to VREF
     - serious
     - the middles are driven by TM = CI, not in HOLD and never with RST (vp_clkgen, vp_sw)
     - hold bench (in CI, own row vref_in_hold <= 0.5 mV): VREF over the last 7 us of HOLD within
       0.002, 0.004, 0.006 mV of its source at ss_cold, tt, ff_hot; 2.47 and 5.94 mV at ss_cold
       and tt before the change. clkgen bench checks TM against RST over the whole run. Planted
       fault sw_middle_on_ci (the middles' gates back on CI) read 5.92 mV at tt on the schematic
       path; with the paths extracted it patches the layout script too (the schematic alone no
       longer reaches the simulation), and the hold bench then reads 7.55 mV at tt (co-simulated
       sequencer, gate-delay clock generator, a copy of the project run by `signoff sim`); the
       hold bench on the clean project reads 0.045 mV at tt
   * - V7
     - the Ci hold switch sits in the integrator loop but no bench holds it
     - serious
     - the stability and ota benches now hold Ci through vp_sw's hold switch (0.15/2.5 um), on
       in the integrating loop and off (as a load on the virtual ground) in the reset loop; the
       stability bench's DC resistor is 10 MOhm (1 GOhm let the switch's leakage pull the
       output to ground at ff_hot)
     - stability bench (schematic): integrating loop 82.7, 90.1, 67.5 deg at tt, ss_cold,
       ff_hot (the reset loop, 61.0, 64.4, 55.6 deg, stays the worst, so ota_stability does
       not move); ota bench: settling error after 2.5 us 2.5e-7, 3.7e-4, 1.0e-5, with the
       switch's gate leakage into the virtual ground (about 80 pA at tt, 0.9 nA at ff_hot)
       taken out as a drift. These runs had the OTA's estimated wire loads; without them (the
       path is drawn) the loops read 82.8, 90.2, 67.6 and 61.7, 65.2, 56.1 deg
   * - V8
     - PD released while CLK is high gives READY at the 5th or 6th edge
     - moderate
     - PD is taken by the clock generator only while CLK is low (latch PDL), so CKS and C0 start
       on a full rising edge
     - wakeup bench at tt: READY on the 6th rising edge after release at all four phases (25.02 us
       when the release is 15 ns ahead of an edge, which counts, 29.98 us when it is 25 ns after
       one); the clkgen bench shows CKS's 5 edges awake and none after READY at every corner
   * - V9
     - PDI drives about 1 pF, not 60 fF
     - moderate
     - PDI driver 4u/0.5u PMOS and 2 x 1.2u/0.13u NMOS (vp_pdrx)
     - pdrx bench with 1 pF on PDI: 10-90 % rise 6.3, 7.1, 5.9 ns at tt, ss_cold, ff_hot (42.8,
       46.2, 41.3 ns before). R8's runt runs not built yet
   * - V10
     - the RC non-overlap put phase edges 80-180 ns after each CLK edge, where ngspice's step has
       grown; PSP has no Newton limiting, so the run died under any looser options, and the tight
       ones cost about 1 500 points a clock; the sequencer's 194 MOS were a third of every iteration
     - serious
     - vp_clkgen rebuilt: gaps from slow-rise gate stages, 180 MOS, every named node at least
       12.8 fF of PMOS gates and wire, a 10 fF cap_cmim on every stack node; the sequencer
       co-simulated (d_cosim on its synthesised netlist, benches/vp_seq_cosim.spice) in every
       whole-circuit bench but powerdown; ngspice's defaults between the supply ramp, the PD
       edges and the wake-ups, with a 50 ns largest step
     - clkgen bench (schematic), both option sets, three corners: gaps 6.7 to 15.4 ns, every edge
       within 34.7 ns of its CLK edge, order_errors = 0 (doc/notes/clkgen-gate-delays.md); own
       rows clkgen_gaps, clkgen_gaps_max, clkgen_edge_window and clkgen_order hold them. Impulse
       bench, 207 clocks: about 220 time points a clock after 40 us, 1 094 to 1 140 s of ngspice
       time a run with six side by side (doc/notes/divider-large-step.md); CPU and iterations in
       the README's cost table. The co-simulated READY is within 0.7 ns of the transistor
       sequencer's at three corners (hold decks to 45 us). Three tt runs still died under the
       defaults, a 4 ns step across the divider's falling edge throwing Q to -18 V; breakpoints 3
       and 7 ns into every CLK edge (VBRK in each whole-circuit deck) run them through
       (doc/notes/whole-timestep-too-small.md)
   * - V11
     - the noise row is missed (57.9, 50.0, 65.5 uV)
     - serious
     - open: the estimate now follows each sampling event (V18) and still reads 57.9, 48.5 and
       66.1 uV; a sizing study (larger Cc, Rz near 1/gm6, a short hold switch with a series
       rhigh, a 6 pF VREFQ filter) reads 37.1, 31.0 and 43.9 uV with that rhigh at 26u, which
       cures the growth it first had at ss_cold (loss 2.6e-4 a step there, 2.9e-3 at ff_hot),
       but is not in the circuit or the drawn path yet (doc/notes/noise-sizing.md)
     - model bench by hand, block part, schematic; signoff/pending (noise)
   * - V12
     - the per-path fit does not settle near fs/4, and each impulse sample took two transients
     - moderate
     - one transient a sample: each path's radius and gain from its differential state OUT_P -
       OUT_N at the end of its active clocks, fc from the two paths' recursion
       (measure.py states), with its tests (known decay, unequal and growing radii in both
       orders, a turn of 100 Hz, common-mode drift, offsets, garbled, short and swapped records)
     - impulse and mismatch benches in CI (README, Results)
   * - V13
     - thin margin at ff_hot (path A 0.99413; drawn path 0.00428 a step against 0.004)
     - moderate
     - not taken up here: the hold switch's sizing is open
     - signoff/pending (path-loss-budget, hold-switch)
   * - V14
     - the 20-seed rows asked for 20 transients of 207 clocks
     - serious
     - the locked rows read the mismatch bench: the impulse deck over 64 clocks after READY, one
       transient a seed
     - mismatch bench in CI, 20 seeds at tt (README, Results)
   * - V15
     - a switch of options after READY can fail silently
     - serious
     - `stop when time = T` only, the transient run from the .tran card, `option`, `resume`;
       `set xtrtol=7` (a bare `set xtrtol` is not enough: doc/notes/cosim-xtrtol.md); each
       deck echoes the option variables after each switch
     - the tolerance study (make tolerance-study, model/tolerance.py) fails where both arms
       took the same time points; README, "Simulation time"
   * - V16
     - the measured wake-up would run under the loose options
     - serious
     - the wakeup deck runs the configuration's options from before PD rises (175 us) to its end,
       through the release and the second wake-up
     - tolerance study, wakeup figures under both arms (README, "Simulation time")
   * - V17
     - a radius tolerance of 1e-4 is too loose near r = 1
     - serious
     - the tolerance study compares each path's 1 - r^2 within 3 %
     - tolerance study (README, "Simulation time"); the model's 207-clock comparison is open
   * - V18
     - the noise estimate does not follow each sampling event in its own configuration
     - moderate
     - benches/ota_noise.sp runs .noise of one vp_ota in phase 1 and in unity-gain reset loaded
       by Cs; the model takes each sample once, less what the two share across 2.5 us, and both
       halves' reset samples at VIN (doc/notes/noise-estimate-per-sampling-event.md)
     - model bench by hand (block part, three corners); tests/test_model.py
   * - V19
     - extra CLK breakpoints cost 22 % and cured nothing; tone and tone45 are two runs
     - moderate
     - no extra breakpoints: CLK is a PULSE with 10 ns edges; tone and tone45 are two benches,
       each with its minutes
     - README's cost table
