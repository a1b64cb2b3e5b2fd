.subckt vp_sw VSS VIN VREFC VOUT RST CI TM SM SP SN SH RD CH RP RN
+ OUT_P VG_P CIB_P CST_P OUT_N VG_N CIB_N CST_N CMT CHT_P CHT_N

* ---- unity-gain reset, T-switches (wide: the OTA drives 2.2 pF through them in reset) ----
* the T's middle sits at VREF while TM is high (CI but not HOLD), so the inner device holds the
* virtual ground with only the OTA's offset across it; in HOLD it floats, so no OTA drives the VREF pin
XMRP1 OUT_P RST MRP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRP2 MRP RST VG_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRP3 MRP TM VREFC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRN1 OUT_N RST MRN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRN2 MRN RST VG_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRN3 MRN TM VREFC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---- Ci bottom-plate (hold) switches: long and narrow for leakage (R6) ----
XMCP CIB_P CI VG_P VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMCN CIB_N CI VG_N VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* ---- input sampling, top plates (wide: 2 pF settles through 10 kOhm + Ron; injection here comes
* after the bottom-plate sampling edge, so it does not reach the sample) ----
XMSIP CST_P SP VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSRP CST_P SN VREFC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSIN CST_N SN VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSRN CST_N SP VREFC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* charge sharing of the two top plates in phase 1
XMSH CST_P SH CST_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- output commutator: this path's +y or -y output to VOUT in phase 2 ----
XMOP OUT_P RP VOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMON OUT_N RN VOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ---- common-mode loop (small: Ch and Cm are 0.1 pF) ----
* Ch takes each output in phase 2 and through HOLD (CH), so it starts from the reset level; in
* phase 1 CMT joins both Ch tops, and each Cm pushes the same charge into its integrator: (P+N)/2
* loses 5 % a step, P-N is not touched
XMHP OUT_P CH CHT_P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMHN OUT_N CH CHT_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMCR CMT SM VREFC VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMAP CMT SH CHT_P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMAN CMT SH CHT_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vp_sw
