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
* R: rhigh 0.5u wide, 4 bars of 17u in series: about 4 x 37 squares x 1360 = 200 kOhm at tt.
* Ib = n Ut ln 8 / R is about 0.35 uA at tt, x0.54 at ss_cold and x2.05 at ff_hot (rhigh's tc1).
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
