.subckt vp_ota VDDA VSS INP INN OUT NB PB PD
* ---- PD inverse (long channels: few nA of leakage at ff_hot) ----
XMIP pdb PD VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMIN pdb PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* ---- bias gate line of this OTA ----
* series PMOS from the shared PB (carries no DC current; on with gate at VSS, PB about 0.6-0.8 V)
XMPS pbi PD PB VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* pull-up of pbi in PD: PMOS gates of tail and load to VDDA
XMPU pbi pdb VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* ---- stage 1 ----
* tail: 3 units of the bias PMOS (2u/2u), 3 Ib = 1.08 uA tt, 0.52 uA ss_cold (slew 3 Ib/Cc); headroom
* VDDA - (0.3 + |Vgs1|) is about 0.25 V at ss_cold 1.08 V
XM5 tail pbi VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 m=3 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* input pair: W/L 8u/2u, weak inversion (gm/Id about 25-30 /V) for GBW at the least current;
* L = 2u for output resistance (first-stage gain carries A0 when the output sits at 0.1 V);
* bulk at the tail (own well) to cut the body effect at 0.3 V common mode
XM1 d1 INN tail tail sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XM2 x  INP tail tail sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* NMOS mirror load as self-cascodes (composite devices): the kit's NMOS has an intrinsic gain of only
* 35-60 at Vds 0.25 V whatever its length (drain-side pocket), so each load is a narrow bottom device
* (4u/2u) under a wide top device (32u/1u) on the same gate; the top one shields the bottom one and
* the load's gm/gds rises to about 200-400 (tt, ss_cold; less at ff_hot where X sits lower).
* The bottom devices are separate instances so that their mismatch acts.
XM3A m3 d1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM3B d1 d1 m3 VSS sg13_lv_nmos w=32u l=1u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XM4A m4 d1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM4B x  d1 m4 VSS sg13_lv_nmos w=32u l=1u ng=1 as=9.6p ad=9.6p ps=64.6u pd=64.6u
* ---- stage 2 ----
* output NMOS: W/L 4u/1u, a compromise: wider lowers its Vdsat (gain at OUT = 0.1 V) but also its
* Vgs, which is the first-stage output X and so the drain voltage of the composite load (its gain
* collapses below about 0.25 V at ff_hot); narrower does the reverse. Small gate for the X pole.
XM6 OUT x VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* load: 6 units of the bias PMOS, 6 Ib = 2.15 uA tt, 1.03 uA ss_cold (rising slew into ~1.3 pF)
XM7 OUT pbi VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 m=6 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* ---- compensation ----
* Cc: 17u x 17u, about 0.45 pF: GBW = gm1/(2 pi Cc) >= 1.5 MHz at ss_cold; slew 3 Ib / Cc
* about 0.65 V/us at ss_cold; 19u x 19u left the ss_cold settling at 1.2e-3
XCC cz OUT cap_cmim w=17u l=17u
* Rz: nulling resistor, rhigh 0.5u wide, 4 bars of 15u in series (about 180 kOhm at tt): zero
* below the output pole; sets the ff_hot reset phase margin (12u bars gave 54 deg there)
XRZ1 x  rz1 VSS rhigh w=0.5u l=15u b=0
XRZ2 rz1 rz2 VSS rhigh w=0.5u l=15u b=0
XRZ3 rz2 rz3 VSS rhigh w=0.5u l=15u b=0
XRZ4 rz3 cz VSS rhigh w=0.5u l=15u b=0
* ---- power-down clamp of X ----
XMNX x PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends vp_ota
