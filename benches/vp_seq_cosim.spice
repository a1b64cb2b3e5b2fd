.subckt vp_seq_cosim VDDD VSS CLK PDI HOLD READY

* INPUT BRIDGE
* The bridges take 10 and 20 ps, not ngspice's 1 ns, and d_cosim the flop's clock-to-Q at typical
* (0.16 ns), because the kit's Verilog cells have no delays: HOLD and READY then switch within 1 ns
* of the transistor sequencer's at every corner.
ACKI [%vd(CLK VSS) %vd(PDI VSS)] [CLKD PDID] vp_seq_in
.model vp_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* LOGIC
* build/seq/vp_seq.v in Icarus, built by make seq (seq-cosim). The first node of a vector is its
* most significant bit: pins_in = {CLK, PDI}, pins_out = {HOLD, READY}.
ASEQ [CLKD PDID] [HOLDD READYD] vp_seq_logic
.model vp_seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/cosim/vp_seq_cosim.vvp"]
+ delay=0.16n)

* OUTPUT BRIDGE
ADRV [HOLDD READYD] [%vd(HOLDS VSS) %vd(READYS VSS)] vp_seq_out
.model vp_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* OUTPUT DRIVE
* sg13g2_inv_1 drives HOLD and sg13g2_dfrbpq_1 READY. Up to 23 fF, the delay of either grows by
* 2.9 ns/pF rising and 2.3 to 2.4 ns/pF falling (typical Liberty): 2.65 kOhm is the mean.
RHOLD HOLDS HOLD 2.65k
RREADY READYS READY 2.65k

* NET LOADS
* wires as in vp_seq, and the kit cells' input pins (typical Liberty)
CWCLK CLK VSS 2f
CWPDI PDI VSS 2f
CWHOLD HOLD VSS 2f
CWREADY READY VSS 2f
CPCLK CLK VSS 13.8f      $ five sg13g2_dfrbpq_1 CLK pins
CPPDI PDI VSS 2.9f       $ sg13g2_inv_1 A
CPHOLD HOLD VSS 3.0f     $ sg13g2_nand2_1 B
CPREADY READY VSS 2.9f   $ sg13g2_inv_1 A
.ends vp_seq_cosim
