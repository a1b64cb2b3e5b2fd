* vp_bias: beta-multiplier (constant-gm) bias of Veepath, with start-up and power-down.
* Hand-written SPICE for IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, rhigh).
*
* Core:  MN1 (unit, diode, NB) and MN2 (K = 8 units, source on R) in weak inversion, PMOS mirror
*        MP1 (diode, PB) / MP2 forcing equal branch currents:  Ib = n Ut ln(K) / R.
*        n Ut ln 8 is about 72 mV at tt, so R = 200 kOhm gives Ib about 0.35 uA a branch.
*        R is rhigh (tc1 -2300 ppm/K): Ib moves x0.54 at ss_cold and x2.05 at ff_hot; the OTAs
*        are sized for the low end. Total at tt: 2 Ib + start-up pull-up (0.1 uA), under 1 uA.
* Outputs: PB = gate of the PMOS reference (unit 2u/2u, carries Ib; the OTAs mirror it),
*          NB = gate of the NMOS reference (unit 2u/2u, carries Ib).
* Start-up: a long PMOS (gate PD) pulls node S up while NB is low; S turns on MSK, which draws
*        current from the PMOS diode (PB) into the NMOS diode (NB). When the loop carries current,
*        MSC (a 4-unit NMOS mirror of NB) out-pulls the pull-up (about 0.1 uA) and S falls to
*        VSS: the kicker is off in the running state, and cannot stay off in the zero state.
* Power-down (PD = 1): NB clamped to VSS, PB clamped to VDDA, start-up pull-up off (its gate is
*        PD) and S clamped to VSS: no path carries more than leakage.
*
* Ports: VDDA VSS PD NB PB
.subckt vp_bias VDDA VSS PD NB PB
* ---- PD inverse ----
XMIP pdb PD VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMIN pdb PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* ---- beta multiplier core ----
* PMOS mirror, L = 2u against channel-length modulation (the two drains sit at different Vds)
XMP1 PB PB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 NB PB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* NMOS pair, weak inversion at Ib (W/L = 1 at 0.35 uA), ratio K = 8; separate instances so that
* their mismatch acts on n Ut ln K
XMN1 NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN2 nd NB nr VSS sg13_lv_nmos w=2u l=2u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* PD switch between the PMOS diode and MN2: PMOS, gate PD (on in operation: a few kOhm in a drain,
* so it moves nothing); open in PD, where PB sits at VDDA and the wide MN2 (8 units) would leak
* 140 nA at ff_hot with VDDA across it
XMPR PB PD nd VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cwnd nd VSS 2f   $ estimated wire load
* R: rhigh 0.5u wide, 4 bars of 17u in series: about 4 x 37 squares x 1360 = 200 kOhm at tt
XR1 nr r1 VSS rhigh w=0.5u l=17u b=0
XR2 r1 r2 VSS rhigh w=0.5u l=17u b=0
XR3 r2 r3 VSS rhigh w=0.5u l=17u b=0
XR4 r3 VSS VSS rhigh w=0.5u l=17u b=0
Cwnr nr VSS 2f   $ estimated wire load
Cwnb NB VSS 5f   $ estimated wire load (NB bus)
Cwpb PB VSS 10f  $ estimated wire load (PB bus to four OTAs)
* ---- start-up ----
* pull-up of S: two long PMOS in series (0.5u/80u each) with gates at PD (on in operation, off in
* PD): about 0.1 uA at tt. One 0.5u/40u drew 0.4 uA and out-pulled MSC at ss_cold (kicker stayed on)
XMSU s PD su VDDA sg13_lv_pmos w=0.5u l=80u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSU2 su PD VDDA VDDA sg13_lv_pmos w=0.5u l=80u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* comparator: 4-unit mirror of NB (can sink about 4 Ib, several times the pull-up at every
* corner), pulls S to VSS once the core runs
XMSC s NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* kicker: from the PMOS diode into the NMOS diode while S is high
* (drain at nd, behind the PD switch, and narrow and long: 1u/1u from PB leaked 22 nA at ff_hot)
XMSK nd s NB VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Cws s VSS 2f   $ estimated wire load
* ---- power-down clamps ----
XMNPD NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPPD PB pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSD s PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends vp_bias
