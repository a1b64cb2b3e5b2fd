* vp_clkgen: Veepath clock generator. Hand-written SPICE for IHP SG13G2, on VDDA.
*
* State: a two-flop Johnson counter J0 J1 (n = 0..3 is 00 10 11 01), clocked by C0 = CLK and not PD,
* reset (n = 0) by HR = HOLD or HOLD delayed by G. In a Johnson counter one flop changes a clock, so
*   Q   = J0 xor J1  = path A idle (A active in n = 0, 2), with no glitch;
*   sA+ = not J0     = A samples and reads with sign + (n = 3, 0);
*   sB+ = not J1     = B samples and reads with sign + (n = 0, 1);
* and each sign is a flop output that holds through the idle clock and the active clock after it.
* Non-overlap: G is one RC delay cell (rhigh and cap_cmim, about 70 ns at tt; rhigh's sheet and
* tc1 and the cap's corner move it about x1.45 at ss_cold and x0.6 at ff_hot). Q1 = Q + G, Q2 = Q + 2G,
* C1 = C0 + G, HD = HOLD + G, HD2 = HOLD + 2G (both edges delayed). For path A (B uses QB = not Q):
*   RSTA = Q  Q1  + HOLD        falls with Q (the sampling instant), rises G after Q rises
*   CIA  = QB QB1 + HOLD        falls with Q rising, rises G after Q falls (never with RSTA but in HOLD)
*   SMA  = Q1 Q2  + HD          rises G after RSTA, falls G after RSTA falls
*   SPA  = SMA sA+, SNA = SMA sA-
*   SHA  = C0 C1 QB QB2 /HOLD /HD2  rises G after SMA falls and CIA rises; falls with CLK (C1 keeps
*                               it low while the counter moves at the rising edge: no glitch)
*   RDA  = /C0 /C1 /Q /HOLD     rises G after CLK falls; falls with CLK rising, before CIA falls
*   RPA  = RDA sA+, RNA = RDA sA-
* Both sampling edges (RSTA falling on Q, RSTB falling on QB) come from the same rising CLK edge
* through the counter and XNOR/XOR; they differ by one inverter (skew 0.6 to 0.9 ns in the clkgen
* bench at the three corners, schematic).
* HOLD: RST = CI = 1 at once, SM = SP = 1 after G (the counter is reset, so sA+ = sB+ = 1), SH, RD,
* RP, RN = 0 at once. HOLD falls just after a rising CLK edge: RSTA opens at once (A's first sample),
* CIB opens at once, SMA/SPA open after G (HD), SHA closes after 2G (HD2); the counter is released
* by HR after G, far from any CLK edge, so the clock that HOLD's fall begins is n = 0.
* CKS is the gated clock C0 for the wake-up sequencer, so the CLK pin drives one inverter only.
* Leakage: NMOS at the kit's least-leaking minimum 0.15/0.13; PMOS long (l = 0.5u) and narrow.
* Junctions: as = ad = W * 0.29 um, ps = pd = 2 (W + 0.29 um).

.subckt vpcg_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_inv

.subckt vpcg_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNA Y A N1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNB N1 B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_nand2

.subckt vpcg_nand5 A B C D E Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPC Y C VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPD Y D VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPE Y E VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* series NMOS twice as wide: five in series
XNA Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNB N1 B N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNC N2 C N3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XND N3 D N4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNE N4 E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vpcg_nand5

.subckt vpcg_nor2 A B Y VDD VSS
XPA P1 A VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPB Y B P1 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_nor2

.subckt vpcg_nor4 A B C D Y VDD VSS
* four PMOS in series, wide: RD's rising edge is not timing-critical (a gap G before it)
XPA P1 A VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPB P2 B P1 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPC P3 C P2 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPD Y D P3 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XND Y D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_nor4

* XNOR of A and B from both polarities: Y = not (A /B + /A B)
.subckt vpcg_xnor A AB B BB Y VDD VSS
XP1 P1 A VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP2 P1 BB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP3 Y AB P1 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP4 Y B P1 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN1 Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2 N1 BB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN3 Y AB N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN4 N2 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vpcg_xnor

* delay cell G: inverter, rhigh 4 x 19 um (0.5 um wide, about 205 kOhm at tt) into 0.5 pF
* cap_cmim, inverter: both edges delayed about 0.69 R C = 70 ns at tt. The clkgen bench (schematic)
* read gaps of 86 to 109 ns at tt, 149 to 175 at ss_cold and 42 to 73 at ff_hot: rhigh's sheet
* and tc1 and the cap corner move it more than the 50 to 150 ns budget allows (signoff/pending)
.subckt vpcg_dly A Y VDD VSS
XI1 A N1 VDD VSS vpcg_inv
XR1 N1 R1 VSS rhigh w=0.5u l=19u b=0
XR2 R1 R2 VSS rhigh w=0.5u l=19u b=0
XR3 R2 R3 VSS rhigh w=0.5u l=19u b=0
XR4 R3 N2 VSS rhigh w=0.5u l=19u b=0
XC N2 VSS cap_cmim w=18.3u l=18.3u
XI2 N2 Y VDD VSS vpcg_inv
.ends vpcg_dly

* D flip-flop, rising edge, asynchronous reset R (RB = not R): transmission-gate master and slave.
* The master's NAND takes RB and the slave's NOR takes R, so Q = 0 in reset and stays 0 when R is
* released with CK high or low. QB is a static output.
.subckt vpcg_dffr D CK CKB R RB Q QB VDD VSS
* master: D in while CK low, holds while CK high
XT1N D CKB M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XT1P D CK M VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XGM M RB MQ VDD VSS vpcg_nand2
XIM MQ MF VDD VSS vpcg_inv
XT2N MF CK M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XT2P MF CKB M VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* slave: MQ in while CK high, holds while CK low
XT3N MQ CK S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XT3P MQ CKB S VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XGS S R Q VDD VSS vpcg_nor2
XIS Q QB VDD VSS vpcg_inv
XT4N QB CKB S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XT4P QB CK S VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vpcg_dffr

.subckt vp_clkgen VDDA VSS CLK PD HOLD RSTA CIA SMA SPA SNA SHA RDA RPA RNA RSTB CIB SMB SPB SNB SHB RDB RPB RNB CKS
* ---- clock input, gated by PD: C0 = CLK and not PD; C1 = C0 + G ----
XICK CLK CLKB VDDA VSS vpcg_inv
XGC0 CLKB PD C0 VDDA VSS vpcg_nor2
XIC0 C0 C0B VDDA VSS vpcg_inv
XIC0I C0B C0I VDDA VSS vpcg_inv
* CKS: the gated clock for the wake-up sequencer (the CLK pin drives one gate only)
XICS C0B CKS VDDA VSS vpcg_inv
XDC1 C0 C1 VDDA VSS vpcg_dly
* ---- HOLD: HD = HOLD + G, HD2 = HOLD + 2G, HR = HOLD or HD (the counter's reset) ----
XIH1 HOLD HOLDB VDDA VSS vpcg_inv
XIH2 HOLDB HOLDI VDDA VSS vpcg_inv
XDHD HOLDI HD VDDA VSS vpcg_dly
XDHD2 HD HD2 VDDA VSS vpcg_dly
XIHD HD HDB VDDA VSS vpcg_inv
XGHR HOLDB HDB HR VDDA VSS vpcg_nand2
XIHR HR HRB VDDA VSS vpcg_inv
XGHH HOLDI HD2 HH2B VDDA VSS vpcg_nor2
* ---- Johnson counter: J0 <- not J1, J1 <- J0 ----
XF0 J1B C0I C0B HR HRB J0 J0B VDDA VSS vpcg_dffr
XF1 J0 C0I C0B HR HRB J1 J1B VDDA VSS vpcg_dffr
* Q = A idle = J0 xor J1 (QB from the XNOR directly, Q one inverter later)
XGX J0 J0B J1 J1B QB VDDA VSS vpcg_xnor
XIQ QB Q VDDA VSS vpcg_inv
XDQ1 Q Q1 VDDA VSS vpcg_dly
XDQ2 Q1 Q2 VDDA VSS vpcg_dly
XIQ1 Q1 QB1 VDDA VSS vpcg_inv
XIQ2 Q2 QB2 VDDA VSS vpcg_inv
* ---- path A (idle = Q, sign + = J0B) ----
XA1 Q Q1 XRA VDDA VSS vpcg_nand2
XA2 XRA HOLDB RSTA VDDA VSS vpcg_nand2
XA3 QB QB1 XCA VDDA VSS vpcg_nand2
XA4 XCA HOLDB CIA VDDA VSS vpcg_nand2
XA5 Q1 Q2 XSA VDDA VSS vpcg_nand2
XA6 XSA HDB SMA VDDA VSS vpcg_nand2
XA7 SMA J0B XPA VDDA VSS vpcg_nand2
XA8 XPA SPA VDDA VSS vpcg_inv
XA9 SMA J0 XNA VDDA VSS vpcg_nand2
XA10 XNA SNA VDDA VSS vpcg_inv
XA11 C0 C1 QB QB2 HH2B XHA VDDA VSS vpcg_nand5
XA12 XHA SHA VDDA VSS vpcg_inv
XA13 C0 C1 Q HOLDI RDA VDDA VSS vpcg_nor4
XA14 RDA J0B XQA VDDA VSS vpcg_nand2
XA15 XQA RPA VDDA VSS vpcg_inv
XA16 RDA J0 XMA VDDA VSS vpcg_nand2
XA17 XMA RNA VDDA VSS vpcg_inv
* ---- path B (idle = QB, sign + = J1B) ----
XB1 QB QB1 XRB VDDA VSS vpcg_nand2
XB2 XRB HOLDB RSTB VDDA VSS vpcg_nand2
XB3 Q Q1 XCB VDDA VSS vpcg_nand2
XB4 XCB HOLDB CIB VDDA VSS vpcg_nand2
XB5 QB1 QB2 XSB VDDA VSS vpcg_nand2
XB6 XSB HDB SMB VDDA VSS vpcg_nand2
XB7 SMB J1B XPB VDDA VSS vpcg_nand2
XB8 XPB SPB VDDA VSS vpcg_inv
XB9 SMB J1 XNB VDDA VSS vpcg_nand2
XB10 XNB SNB VDDA VSS vpcg_inv
XB11 C0 C1 Q Q2 HH2B XHB VDDA VSS vpcg_nand5
XB12 XHB SHB VDDA VSS vpcg_inv
XB13 C0 C1 QB HOLDI RDB VDDA VSS vpcg_nor4
XB14 RDB J1B XQB VDDA VSS vpcg_nand2
XB15 XQB RPB VDDA VSS vpcg_inv
XB16 RDB J1 XMB VDDA VSS vpcg_nand2
XB17 XMB RNB VDDA VSS vpcg_inv
.ends vp_clkgen
