* LOGIC CELLS
* PMOS l >= 1u: their gate area is the load that gives each node its 10 fF (Cox 12.3 fF/um2).
* NMOS 0.3/0.13 everywhere: at ff_hot an off lv NMOS leaks 1.1 nA at l = 0.13u and 10.8 nA at
* l = 1u, and an on one tunnels 5.5 nA/um2 through its gate (doc/notes/clkgen-nmos-leakage.md).
* junctions: as = ad = W * 0.29 um, ps = pd = 2 (W + 0.29 um)
* Every node inside a series stack holds a 10 fF cap_cmim (2.6 x 2.6 um, drawn over the gate): no
* gate loads it, and below 10 fC of charge ngspice's default tolerance lets one Newton step throw it
* to volts at a CLK edge, which the kit's MOS model does not limit (doc/notes/clkgen-gate-delays.md).

.subckt vpcg_inv A Y VDD VSS wp=1u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vpcg_inv

* slow rise: a narrow long PMOS charges the next gate, so Y rises a gap after A falls and falls at
* once; its delay moves by under 4 % over the three corners
.subckt vpcg_sr A Y VDD VSS wp=0.15u lp=4u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vpcg_sr

* slow-rise NOR2 (Y = not A and not B, rising a gap after the later input falls)
.subckt vpcg_srnor2 A B Y VDD VSS wp=0.15u lp=2u
XPA P1 A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPB Y B P1 VDD sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCP1 P1 VSS cap_cmim w=2.6u l=2.6u
.ends vpcg_srnor2

* slow-rise NAND2
.subckt vpcg_srnand2 A B Y VDD VSS wp=0.15u lp=4u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XNA Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNB N1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCN1 N1 VSS cap_cmim w=2.6u l=2.6u
.ends vpcg_srnand2

.subckt vpcg_nor2 A B Y VDD VSS wp=2u
XPA P1 A VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPB Y B P1 VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCP1 P1 VSS cap_cmim w=2.6u l=2.6u
.ends vpcg_nor2

.subckt vpcg_nand2 A B Y VDD VSS wp=1u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XNA Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNB N1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCN1 N1 VSS cap_cmim w=2.6u l=2.6u
.ends vpcg_nand2

* Y = not ((A or B) and C)
.subckt vpcg_oai21 A B C Y VDD VSS wp=1u
XPA P1 A VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPB Y B P1 VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XNA Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNB Y B N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNC N1 C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCN1 N1 VSS cap_cmim w=2.6u l=2.6u
XCP1 P1 VSS cap_cmim w=2.6u l=2.6u
.ends vpcg_oai21

* clocked inverter (C2MOS), driving while EN = 1 (ENB = not EN)
.subckt vpcg_cinv A Y EN ENB VDD VSS wp=1u
XP1 P1 A VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XP2 Y ENB P1 VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XN2 Y EN N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN1 N1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCN1 N1 VSS cap_cmim w=2.6u l=2.6u
XCP1 P1 VSS cap_cmim w=2.6u l=2.6u
.ends vpcg_cinv

* clocked NAND2, driving while EN = 1
.subckt vpcg_cnand2 A B Y EN ENB VDD VSS wp=1u
XPA P1 A VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPB P1 B VDD VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XPC Y ENB P1 VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XNC Y EN N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNA N1 A N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNB N2 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCN1 N1 VSS cap_cmim w=2.6u l=2.6u
XCN2 N2 VSS cap_cmim w=2.6u l=2.6u
XCP1 P1 VSS cap_cmim w=2.6u l=2.6u
.ends vpcg_cnand2

* Y = S and not EB, where S is an inverter's output and SB its input: the PMOS hangs from S, so
* Y rises and falls with S while EB stays still
.subckt vpcg_tap S SB EB Y VDD VSS wp=2u
XP Y EB S VDD sg13_lv_pmos w={wp} l=1u ng=1 as={wp*0.29u} ad={wp*0.29u} ps={2*wp+0.58u} pd={2*wp+0.58u}
XNS Y SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNE Y EB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends vpcg_tap

.subckt vp_clkgen VDDA VSS CLK PD HOLD READY RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA
+ RSTB CIB TMB SMB SPB SNB SHB RDB CHB RPB RNB CKS
* CLOCK INPUT AND GATING
* C0 = CLK and EN. EN is set only while CLK is low and cleared at once by PD, so C0 and CKS start
* on a full rising edge whatever the release phase
XICK CLK CLKB VDDA VSS vpcg_inv
XEN PD ENB EN VDDA VSS vpcg_nor2 wp=1u
XENB EN CLKB ENB VDDA VSS vpcg_nor2 wp=1u
XC0B CLK EN C0B VDDA VSS vpcg_nand2 wp=1u
XC0 C0B C0 VDDA VSS vpcg_inv wp=3u   $ clocks the divider
* sequencer clock, stopped once READY is high: RDL = READY and (RDL or C0 low), so READY is taken
* only while C0 is low and CKS never gives a short pulse
XRLB RDL C0B READY RDLB VDDA VSS vpcg_oai21 wp=0.5u   $ narrow: its PMOS stand on in PD
XRDL RDLB RDL VDDA VSS vpcg_inv
XCKS C0B RDL CKS VDDA VSS vpcg_nor2

* HOLD: HR = HOLD with a late fall (counter reset, TM), HS = HOLD a gap late both ways (CH)
XHB HOLD HOLDB VDDA VSS vpcg_inv
XHRB HOLD HRB VDDA VSS vpcg_sr
XHR HRB HR VDDA VSS vpcg_inv wp=0.5u   $ narrow: its PMOS stands on in PD
XHS HRB HS VDDA VSS vpcg_sr
XHSB HS HSB VDDA VSS vpcg_inv

* PHASE WINDOWS
* P1 = C0 a long gap late (SH), P2 = C0 low a gap late (RD); both off at once in HOLD
XP1 C0B HOLD P1 VDDA VSS vpcg_srnor2 lp=4u   $ about 19 ns
XP1B P1 P1B VDDA VSS vpcg_inv
XP2 HOLD C0 P2 VDDA VSS vpcg_srnor2   $ about 10 ns

* DIVIDER
* Q = path A idle, a toggle flop; reset to 0 by HRB at the master's input (released a gap after
* HOLD, so the edge that HOLD follows does not count) and by HOLDB in the slave.
* The master is reset at its input so that MB stays high in both phases; reset in its loop left
* MB low through phase 2, and at ff_hot Q pulsed at each rising edge in HOLD.
XMI QB HRB MB C0B C0 VDDA VSS vpcg_cnand2
XMG MB M VDDA VSS vpcg_inv
XMK M MB C0 C0B VDDA VSS vpcg_cinv
XSI MB Q C0 C0B VDDA VSS vpcg_cinv wp=2u   $ Q's fan-out
XSG Q HOLDB QB VDDA VSS vpcg_nand2 wp=1u
XSK QB Q C0B C0 VDDA VSS vpcg_cinv
* Sampling signs (1 = +): a Johnson pair of latches clocked by Q. SA (path A) takes not SB while
* A is idle; SB takes SA while A is active, so SB holds A's sign across the edge where A goes idle
* (RP/RN of A read it) and SAB holds B's across the edge where B goes idle. HOLD sets both to +.
XAI SB SA Q QB VDDA VSS vpcg_cinv wp=0.5u   $ sign latches narrow: on in PD
XAG SA HOLD SAB VDDA VSS vpcg_nor2 wp=0.5u
XAK SAB SA QB Q VDDA VSS vpcg_cinv wp=0.5u
XBI SAB SB QB Q VDDA VSS vpcg_cinv wp=0.5u
XBG SB SBB VDDA VSS vpcg_inv wp=0.5u
XBK SBB SB Q QB VDDA VSS vpcg_cinv wp=0.5u

* PATH A (idle = Q or HOLD)
* UA rises a gap after A goes idle and falls at once; RSTA is also CIB
XUA QB HOLDB UA VDDA VSS vpcg_srnand2 wp=0.3u lp=4u   $ about 8 ns
XRAB UA RSTAB VDDA VSS vpcg_inv wp=2u   $ RSTA, YA, RDAB, TMB
XRA RSTAB RSTA VDDA VSS vpcg_inv wp=1.5u   $ two nets: RSTA, CIB
* SM: off a gap after A goes active, on two gaps after it goes idle
XYA RSTAB YA VDDA VSS vpcg_sr wp=0.3u lp=6u   $ about 7 ns
XSMAB YA SMAB VDDA VSS vpcg_sr wp=0.3u lp=3.5u   $ about 7 ns
XSMA SMAB SMA VDDA VSS vpcg_inv wp=1.5u
XSPA SMA SMAB SAB SPA VDDA VSS vpcg_tap wp=1.5u
XSNA SMA SMAB SA SNA VDDA VSS vpcg_tap wp=1.5u
* TM = CI but not in HOLD, and never with RST (HR falls after RSTA at HOLD's end)
XTMA HR RSTBB TMA VDDA VSS vpcg_nor2 wp=1.5u
* SH: P1 and two gaps after A goes active (SMBB falls then)
XSHA P1B SMBB SHA VDDA VSS vpcg_nor2
XRDAB P2 RSTAB RDAB VDDA VSS vpcg_nand2 wp=0.5u
XRDA RDAB RDA VDDA VSS vpcg_inv wp=2u
XRPA RDA RDAB SBB RPA VDDA VSS vpcg_tap wp=1.5u
XRNA RDA RDAB SB RNA VDDA VSS vpcg_tap wp=1.5u
* CH = RD + HS: the common-mode hold caps also take the reset outputs through HOLD
XCHA RDAB HSB CHA VDDA VSS vpcg_nand2 wp=1u

* PATH B (idle = QB; in HOLD Q is held at 0)
XUB Q UB VDDA VSS vpcg_sr wp=0.3u lp=4u   $ about 8 ns
XRBB UB RSTBB VDDA VSS vpcg_inv wp=2u   $ RSTB, YB, RDBB, TMA
XRB RSTBB RSTB VDDA VSS vpcg_inv wp=1.5u   $ two nets: RSTB, CIA
XYB RSTBB YB VDDA VSS vpcg_sr wp=0.3u lp=6u   $ about 7 ns
XSMBB YB SMBB VDDA VSS vpcg_sr wp=0.3u lp=3.5u   $ about 7 ns
XSMB SMBB SMB VDDA VSS vpcg_inv wp=1.5u
XSPB SMB SMBB SBB SPB VDDA VSS vpcg_tap wp=1.5u
XSNB SMB SMBB SB SNB VDDA VSS vpcg_tap wp=1.5u
XTMB HR RSTAB TMB VDDA VSS vpcg_nor2 wp=1.5u
XSHB P1B SMAB SHB VDDA VSS vpcg_nor2
XRDBB P2 RSTBB RDBB VDDA VSS vpcg_nand2 wp=0.5u
XRDB RDBB RDB VDDA VSS vpcg_inv wp=2u
XRPB RDB RDBB SA RPB VDDA VSS vpcg_tap wp=1.5u
XRNB RDB RDBB SAB RNB VDDA VSS vpcg_tap wp=1.5u
XCHB RDBB HSB CHB VDDA VSS vpcg_nand2 wp=1u

* RST of one path and CI of the other are one net (Q and Q delayed, or HOLD), driven once
RWAB RSTA CIB 10
RWBA RSTB CIA 10

* WIRE LOADS (estimated)
* nets that cross the block (clock, HOLD, divider, phase windows)
CWCLKB CLKB VSS 1f
CWC0 C0 VSS 3f
CWC0B C0B VSS 3f
CWHB HOLDB VSS 2f
CWHR HR VSS 3f
CWHSB HSB VSS 2f
CWP1B P1B VSS 2f
CWP2 P2 VSS 2f
CWQ Q VSS 3f
CWQB QB VSS 3f
CWSA SA VSS 2f
CWSAB SAB VSS 2f
CWSB SB VSS 2f
CWSBB SBB VSS 2f
CWRSTAB RSTAB VSS 2f
CWRSTBB RSTBB VSS 2f
CWSMAB SMAB VSS 2f
CWSMBB SMBB VSS 2f
* local nets
CWEN EN VSS 1f
CWENB ENB VSS 1f
CWRDL RDL VSS 1f
CWRDLB RDLB VSS 1f
CWHRB HRB VSS 1f
CWHS HS VSS 1f
CWP1 P1 VSS 1f
CWMB MB VSS 1f
CWM M VSS 1f
CWUA UA VSS 1f
CWUB UB VSS 1f
CWYA YA VSS 1f
CWYB YB VSS 1f
CWRDAB RDAB VSS 1f
CWRDBB RDBB VSS 1f
.ends vp_clkgen
