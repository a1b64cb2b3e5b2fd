* vp_sw: the NMOS switch and commutation network of one Veepath path (one pseudo-differential pair
* of integrators, +y on the P side and -y on the N side), with its common-mode loop (review R3).
* Hand-written SPICE for IHP SG13G2. Every switch is one sg13_lv_nmos at a node between 0 and
* 0.55 V (outputs and virtual grounds at 0.3 +- 0.2 V, VIN at 0.3 V plus the signal), bulk on VSS.
*
* Phases (from vp_clkgen, for this path): RST idle (unity-gain reset), CI active (Ci bottom plate
* on the virtual ground), SM idle sampling window, SP/SN idle sampling with sign + / -, SH phase 1
* of the active clock (charge sharing and the common-mode apply), RD phase 2 of the active clock,
* RP/RN phase 2 with sign + / - (the output commutator).
*
* Input branch (architecture, "One way"): in the idle clock Cs_P and Cs_N sample VIN and VREF
* (swapped by the sign) on the reset virtual grounds; the reset switch opens first at the rising
* edge, so VIN is sampled at the bottom plate; in phase 1 the two top plates share charge, giving
* +-Cs*u/2 to the two integrators (Cs = 2 Ci: unit path gain).
*
* Leakage (review R6): a node that holds y must not see a leaky off switch. The virtual ground is
* such a node in the whole active clock, so the reset switch is a T: two series devices whose middle
* is tied to the VREF charge branch while they are off (by CI), so the inner device sees only the
* OTA's offset across it. The Ci bottom plate floats at VREF - y in the idle clock (down to 0.1 V),
* so its switch sees Vgs = -0.1 V: it is long and narrow (W/L = 0.06), sized to the plan's estimate of
* 60 pA at ff_hot; that figure is not measured here, and long lv NMOS leak more on this kit than
* short ones (doc/notes/clkgen-nmos-leakage.md; signoff/pending, hold-switch).
*
* Common-mode loop (R3), capacitors and switches only: in phase 2 Ch_P and Ch_N take OUT_P and OUT_N;
* in the idle clock the shared top CMT of Cm_P and Cm_N sits at VREF while the bottoms (on the reset
* virtual grounds) store the OTA offsets; in phase 1 CMT joins both Ch tops, so CMT rises by
* Ch/(Ch+Cm) times the pair's common mode (plus the mean offset), and each Cm pushes the same charge
* into its integrator: (P+N)/2 loses Cm/Ci * Ch/(Ch+Cm) = 0.05 of itself each active clock, and the
* difference P-N is not touched. Each side's own offset is stored on its Cm, so no offset difference
* is integrated.
*
* Junctions: as = ad = W * 0.29 um, ps = pd = 2 (W + 0.29 um), a single-finger drawn device.
.subckt vp_sw VSS VIN VREFC VOUT RST CI SM SP SN SH RD RP RN
+ OUT_P VG_P CIB_P CST_P OUT_N VG_N CIB_N CST_N CMT CHT_P CHT_N

* ---- unity-gain reset, T-switches (wide: the OTA drives 2.2 pF through them in reset) ----
XMRP1 OUT_P RST MRP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRP2 MRP RST VG_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRP3 MRP CI VREFC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRN1 OUT_N RST MRN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRN2 MRN RST VG_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRN3 MRN CI VREFC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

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
XMHP OUT_P RD CHT_P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMHN OUT_N RD CHT_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMCR CMT SM VREFC VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMAP CMT SH CHT_P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMAN CMT SH CHT_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vp_sw
