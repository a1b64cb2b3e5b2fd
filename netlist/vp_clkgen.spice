* LOGIC CELLS
* NMOS 0.15/0.13 (least leakage of the lv NMOS), PMOS 0.3/0.5 (long for leakage)
* junctions: as = ad = W * 0.29 um, ps = pd = 2 (W + 0.29 um)

.subckt vpcg_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_inv

* clocked inverter, driving while EN = 1 (ENB = not EN)
.subckt vpcg_cinv A Y EN ENB VDD VSS
XP1 P1 A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP2 Y ENB P1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2 Y EN N1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XN1 N1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_cinv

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
* five in series: twice as wide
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

.subckt vpcg_nor3 A B C Y VDD VSS
XPA P1 A VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPB P2 B P1 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPC Y C P2 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_nor3

.subckt vpcg_nor4 A B C D Y VDD VSS
* four in series, wide: RD rises a gap G after its inputs settle
XPA P1 A VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPB P2 B P1 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPC P3 C P2 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XPD Y D P3 VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XND Y D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends vpcg_nor4

* Y = A xnor B, from both polarities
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

* gap G: one rhigh of 225 kOhm (76 um) into 0.5 pF cap_cmim, both edges about 0.69 R C
.subckt vpcg_dly A Y VDD VSS
XI1 A N1 VDD VSS vpcg_inv
XR N1 N2 VSS rhigh w=0.5u l=76u b=0
XC N2 VSS cap_cmim w=18.3u l=18.3u
XI2 N2 Y VDD VSS vpcg_inv
CW1 N1 VSS 1f
CW2 Y VSS 1f
.ends vpcg_dly

* Latch, transparent while EN = 1; clocked inverters (C2MOS) with a clocked keeper
.subckt vpcg_latch D Q EN ENB VDD VSS
XI D QB EN ENB VDD VSS vpcg_cinv
XO QB Q VDD VSS vpcg_inv
XK Q QB ENB EN VDD VSS vpcg_cinv
CW1 QB VSS 0.5f
.ends vpcg_latch

* Flip-flop, rising edge of CK (CKB = not CK), reset R (RB = not R) gives Q = 0.
* Master and slave are clocked inverters joined at MB alone: while CK and CKB are both low (or both
* high) at an edge, every clocked stage can only pull one way, so D can't reach Q (no D-to-Q window).
* Reset acts on the keepers' gates (M = 0, QB = 1), so Q stays 0 when R falls at either CK level.
.subckt vpcg_dffr D CK CKB R RB Q QB VDD VSS
XMI D MB CKB CK VDD VSS vpcg_cinv
XMG MB R M VDD VSS vpcg_nor2
XMK M MB CK CKB VDD VSS vpcg_cinv
XSI MB S CK CKB VDD VSS vpcg_cinv
XSG S RB QB VDD VSS vpcg_nand2
XSK QB S CKB CK VDD VSS vpcg_cinv
XQ QB Q VDD VSS vpcg_inv
CW1 MB VSS 0.5f
CW2 M VSS 0.5f
CW3 S VSS 0.5f
CW4 QB VSS 1f
.ends vpcg_dffr

.subckt vp_clkgen VDDA VSS CLK PD HOLD READY RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA
+ RSTB CIB TMB SMB SPB SNB SHB RDB CHB RPB RNB CKS
* CLOCK INPUT AND GATING
* C0 = CLK and not PD; PD is released only while CLK is low (PDL), so C0 and CKS start on a full
* rising edge whatever the release phase, and are stopped at once by PD
XICK CLK CLKB VDDA VSS vpcg_inv
XICI CLKB CLKI VDDA VSS vpcg_inv
XLPD PD PDL CLKB CLKI VDDA VSS vpcg_latch
XGC0 CLKB PD PDL C0 VDDA VSS vpcg_nor3
XIC0 C0 C0B VDDA VSS vpcg_inv
XIC0I C0B C0I VDDA VSS vpcg_inv
XDC1 C0 C1 VDDA VSS vpcg_dly
* sequencer clock, stopped once READY is high (READY taken while C0 is low: no short pulse)
XLRD READY RDL C0B C0I VDDA VSS vpcg_latch
XGCS C0B RDL CKS VDDA VSS vpcg_nor2

* HOLD: HD = HOLD + G, HD2 = HOLD + 2G, HR = HOLD or HD (counter reset)
XIH1 HOLD HOLDB VDDA VSS vpcg_inv
XIH2 HOLDB HOLDI VDDA VSS vpcg_inv
XDHD HOLDI HD VDDA VSS vpcg_dly
XDHD2 HD HD2 VDDA VSS vpcg_dly
XIHD HD HDB VDDA VSS vpcg_inv
XGHR HOLDB HDB HR VDDA VSS vpcg_nand2
XIHR HR HRB VDDA VSS vpcg_inv
XGHH HOLDI HD2 HH2B VDDA VSS vpcg_nor2

* JOHNSON COUNTER: J0 <- not J1, J1 <- J0 (n = 0..3 is 00 10 11 01)
XF0 J1B C0I C0B HR HRB J0 J0B VDDA VSS vpcg_dffr
XF1 J0 C0I C0B HR HRB J1 J1B VDDA VSS vpcg_dffr
* Q = path A idle = J0 xor J1 (QB straight from the XNOR)
XGX J0 J0B J1 J1B QB VDDA VSS vpcg_xnor
XIQ QB Q VDDA VSS vpcg_inv
XDQ1 Q Q1 VDDA VSS vpcg_dly
XDQ2 Q1 Q2 VDDA VSS vpcg_dly
XIQ1 Q1 QB1 VDDA VSS vpcg_inv
XIQ2 Q2 QB2 VDDA VSS vpcg_inv

* PATH A (idle = Q, sign + = J0B)
XA1 Q Q1 XRA VDDA VSS vpcg_nand2
XA2 XRA HOLDB RSTA VDDA VSS vpcg_nand2
XA3 QB QB1 XCA VDDA VSS vpcg_nand2
XA4 XCA HOLDB CIA VDDA VSS vpcg_nand2
* TM = CI but not in HOLD, and never with RST: the T-switch middle is tied to VREF only while the
* path is active (RST in the gate keeps the two apart at HOLD's edges too)
XA4T XCA HOLD RSTA TMA VDDA VSS vpcg_nor3
XA5 Q1 Q2 XSA VDDA VSS vpcg_nand2
XA6 XSA HDB SMA VDDA VSS vpcg_nand2
XA7 SMA J0B XPA VDDA VSS vpcg_nand2
XA8 XPA SPA VDDA VSS vpcg_inv
XA9 SMA J0 XNA VDDA VSS vpcg_nand2
XA10 XNA SNA VDDA VSS vpcg_inv
* SH: C1 keeps it low while the counter moves at the rising edge
XA11 C0 C1 QB QB2 HH2B XHA VDDA VSS vpcg_nand5
XA12 XHA SHA VDDA VSS vpcg_inv
XA13 C0 C1 Q HOLDI RDA VDDA VSS vpcg_nor4
* CH = RD + HD: the common-mode hold caps also take the reset outputs through HOLD (HD keeps
* CH clear of SH at HOLD's edges)
XA13I RDA RDAB VDDA VSS vpcg_inv
XA13H RDAB HDB CHA VDDA VSS vpcg_nand2
XA14 RDA J0B XQA VDDA VSS vpcg_nand2
XA15 XQA RPA VDDA VSS vpcg_inv
XA16 RDA J0 XMA VDDA VSS vpcg_nand2
XA17 XMA RNA VDDA VSS vpcg_inv

* PATH B (idle = QB, sign + = J1B)
XB1 QB QB1 XRB VDDA VSS vpcg_nand2
XB2 XRB HOLDB RSTB VDDA VSS vpcg_nand2
XB3 Q Q1 XCB VDDA VSS vpcg_nand2
XB4 XCB HOLDB CIB VDDA VSS vpcg_nand2
XB4T XCB HOLD RSTB TMB VDDA VSS vpcg_nor3
XB5 QB1 QB2 XSB VDDA VSS vpcg_nand2
XB6 XSB HDB SMB VDDA VSS vpcg_nand2
XB7 SMB J1B XPB VDDA VSS vpcg_nand2
XB8 XPB SPB VDDA VSS vpcg_inv
XB9 SMB J1 XNB VDDA VSS vpcg_nand2
XB10 XNB SNB VDDA VSS vpcg_inv
XB11 C0 C1 Q Q2 HH2B XHB VDDA VSS vpcg_nand5
XB12 XHB SHB VDDA VSS vpcg_inv
XB13 C0 C1 QB HOLDI RDB VDDA VSS vpcg_nor4
XB13I RDB RDBB VDDA VSS vpcg_inv
XB13H RDBB HDB CHB VDDA VSS vpcg_nand2
XB14 RDB J1B XQB VDDA VSS vpcg_nand2
XB15 XQB RPB VDDA VSS vpcg_inv
XB16 RDB J1 XMB VDDA VSS vpcg_nand2
XB17 XMB RNB VDDA VSS vpcg_inv

* WIRE LOADS (estimated)
* nets that cross the block (clock, HOLD, counter, phase lines of both paths)
CWCLKB CLKB VSS 2f
CWC0 C0 VSS 3f
CWC0B C0B VSS 3f
CWC0I C0I VSS 3f
CWC1 C1 VSS 3f
CWHB HOLDB VSS 3f
CWHI HOLDI VSS 3f
CWHD HDB VSS 2f
CWHR HR VSS 2f
CWHRB HRB VSS 2f
CWHH HH2B VSS 2f
CWJ0 J0 VSS 3f
CWJ0B J0B VSS 3f
CWJ1 J1 VSS 3f
CWJ1B J1B VSS 3f
CWQ Q VSS 3f
CWQB QB VSS 3f
CWQ1 Q1 VSS 3f
CWQB1 QB1 VSS 2f
CWQ2 Q2 VSS 3f
CWQB2 QB2 VSS 2f
* local nets
CWCLKI CLKI VSS 1f
CWPDL PDL VSS 1f
CWRDL RDL VSS 1f
CWHD2 HD2 VSS 1f
CWHDT HD VSS 1f
CWXRA XRA VSS 1f
CWXCA XCA VSS 1f
CWXSA XSA VSS 1f
CWXPA XPA VSS 1f
CWXNA XNA VSS 1f
CWXHA XHA VSS 1f
CWXQA XQA VSS 1f
CWXMA XMA VSS 1f
CWXRB XRB VSS 1f
CWXCB XCB VSS 1f
CWXSB XSB VSS 1f
CWXPB XPB VSS 1f
CWXNB XNB VSS 1f
CWXHB XHB VSS 1f
CWXQB XQB VSS 1f
CWXMB XMB VSS 1f
CWRDAB RDAB VSS 1f
CWRDBB RDBB VSS 1f
.ends vp_clkgen
