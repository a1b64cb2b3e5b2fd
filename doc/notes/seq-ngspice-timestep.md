# seq: the stdcell netlist counts wrong in ngspice with the default time-step control

## Symptom
The synthesised vp_seq netlist (build/seq/vp_seq.spice: 13 sg13g2_stdcell cells, kit cell SPICE,
mos_tt/ss/ff) was run in a plain ngspice deck: CLK 200 kHz through 1 kOhm with 10 ns edges, PDI
high, falling at 11 us, pulsed again 50-51 us. READY must rise 26.5 us after each fall (the 6th
rising edge). With `.options method=gear reltol=1e-4` and the default trtol:
- tt, tran 5n 90u (largest step 5 ns): READY rose 6.5 us after the fall; s2, cnt[0], cnt[1] all
  rose together 1.5 ns into one CLK ramp, before CLK crossed mid-supply. No real circuit does that.
- ff 105 C, largest step 20 ns: s2 took s1 on a falling CLK edge; READY came on the 5th edge.
- tt and ss -40 C, largest step 20 ns: "Timestep too small ... trouble with node clk".
The result changed with every solver setting (trap, gmin, rshunt, reltol): a numerical fault, not
a circuit fault.

## Cause
With the default trtol = 7 the truncation-error control lets a few large steps straddle a CLK ramp,
and the flops' master-slave nodes inside the kit cells land on a wrong solution. Steps of 2 ns or
less at most (tran 2n, or 1n) gave the right count; 5 ns did not.

## Fix (for any deck that holds the sequencer or other kit logic)
`.options method=gear reltol=1e-4 trtol=1 vntol=1e-5 chgtol=1e-15`, largest step 20 ns: trtol=1
alone gave the right count at tt and ff; ss -40 C then still stopped with "timestep too small" at
node clk, and vntol=1e-5 chgtol=1e-15 cleared that. With these, all three corners give READY and
HOLD 26.5 us after both PDI falls (tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 105 C; about 40 to 60 s
a run for 90 us). Signoff's own options are method=gear reltol=1e-4 only: a whole-circuit bench
with the sequencer in it needs trtol=1 (in signoff/veepath.toml [spice] options, or a small tran
step such as 0.1 ns, which also served at tt), and should check that READY rises on the 6th edge.
