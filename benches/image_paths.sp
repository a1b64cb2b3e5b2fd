image paths: both vp_path instances with vp_clkgen, vp_bias and vp_pdrx, one step on VIN read by each path
* Both paths sit in this one deck as separate instances, so that one seed gives each its own
* mismatch draw (review R10). After HOLD falls, each path takes the step u at its sampling edge of
* sign - (A at rising edge 6, B at rising edge 7), so y_P = -g u. D_p = OUT_P - OUT_N at the end of
* path p's active clock k also moves by an amount of its own each clock, whose sign follows c(k)
* (about 0.45 mV at tt), so the step is read against the move of the last clock of the same sign:
*   g_a     = ((D_A(6) - D_A(4)) - (D_A(2) - D_A(0))) / (-2u), g_b the same one clock later
*   delta_p = the fall of the path's RST after the CLK edge that starts its active clock
*   top_p   = the fall of its SP or SN line after the same edge
* Figures go to paths.txt and the records D_A, D_B to vout.txt; model/image.py reads them.
.include $ROOT/netlist/vp_path.spice

* rising edge n = 0 at 37.5 us, where HOLD falls; D is read 0.2 us before the rising edge that ends
* the clock, and the run ends after the last reading (end of clock 7)
.param tclk=5u tedge0=37.5u lead=0.2u u=0.1
.csparam tclk={tclk}
.csparam tedge0={tedge0}
.csparam lead={lead}
.csparam u={u}
.csparam vh={vdd/2}

* SUPPLIES AND PINS
VDDA VDDA 0 PWL(0 0 2u {vdd})
.include $ROOT/benches/clock.inc
VPD PDS 0 PWL(0 0 2u {vdd} 4u {vdd} 4.01u 0)
RPD PDS PD 1k
VHOLD HOLDS 0 PWL(0 0 2u {vdd} 37.501u {vdd} 37.511u 0)
RHOLD HOLDS HOLD 1k
* the step covers A's edge 6 and B's edge 7, its own edges 1.25 us from any CLK edge; u = 0.1 V
* puts the OTA outputs at 0.2 and 0.4 V, inside their range
VIN VINS 0 PWL(0 0.3 {tedge0+5*tclk+1.25u} 0.3 {tedge0+5*tclk+1.26u} {0.3+u} {tedge0+7*tclk+1.25u} {0.3+u}
+ {tedge0+7*tclk+1.26u} 0.3)
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

* MACRO WITHOUT ITS SEQUENCER
* the top's blocks and wiring; HOLD comes from the bench, READY stays low
XRX VDDA 0 PD PDI PDIB vp_pdrx
XBI VDDA 0 PDI NB PB vp_bias
XCG VDDA 0 CLK PDI HOLD 0 RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA
+ RSTB CIB TMB SMB SPB SNB SHB RDB CHB RPB RNB CKS vp_clkgen
CCKS CKS 0 5f
XPA VDDA 0 VIN VREFQ VREF VOUT NB PB PDI RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA vp_path
XPB VDDA 0 VIN VREFQ VREF VOUT NB PB PDI RSTB CIB TMB SMB SPB SNB SHB RDB CHB RPB RNB vp_path
* VREF charge branch and quiet branch
XDC0 VREF 0 cap_cmim w=36.5u l=36.5u
XDC1 VREF 0 cap_cmim w=36.5u l=36.5u
XRQ VREF VREFQ 0 rhigh w=0.5u l=72u b=0
XDQ0 VREFQ 0 cap_cmim w=36.5u l=36.5u
* top-level wire loads
CWVIN VIN 0 20f
CWVOUT VOUT 0 20f
CWVRQ VREFQ 0 10f
CWVRC VREF 0 20f
CWNB NB 0 10f
CWPB PB 0 10f
CWPDI PDI 0 10f
CWCKS CKS 0 5f
CWHOLD HOLD 0 5f
CWRSTA RSTA 0 10f
CWCIA CIA 0 10f
CWTMA TMA 0 10f
CWSMA SMA 0 10f
CWSPA SPA 0 10f
CWSNA SNA 0 10f
CWSHA SHA 0 10f
CWRDA RDA 0 10f
CWCHA CHA 0 10f
CWRPA RPA 0 10f
CWRNA RNA 0 10f
CWRSTB RSTB 0 10f
CWCIB CIB 0 10f
CWTMB TMB 0 10f
CWSMB SMB 0 10f
CWSPB SPB 0 10f
CWSNB SNB 0 10f
CWSHB SHB 0 10f
CWRDB RDB 0 10f
CWCHB CHB 0 10f
CWRPB RPB 0 10f
CWRNB RNB 0 10f

* NEXT STAGE
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u

.option klu
.save v(clk) v(xpa.out_p) v(xpa.out_n) v(xpb.out_p) v(xpb.out_n) v(rsta) v(rstb) v(spa) v(sna) v(spb) v(snb)
* largest step 45 ns: under 50 ns seed 4 stopped at a CLK edge with "timestep too small"
.tran 20n {tedge0+8*tclk-lead+0.1u} 0 45n
.control
run
let d_a = v(xpa.out_p) - v(xpa.out_n)
let d_b = v(xpb.out_p) - v(xpb.out_n)
set wr_singlescale
wrdata vout.txt d_a d_b

* PATH GAINS
foreach k 0 1 2 3 4 5 6 7
  let tk = tedge0 + ($k+1)*tclk - lead
  meas tran dk find d_a at=$&tk
  let d_a$k = dk
  meas tran dk find d_b at=$&tk
  let d_b$k = dk
end
let g_a = ((d_a6 - d_a4) - (d_a2 - d_a0)) / (-2 * u)
let g_b = ((d_b7 - d_b5) - (d_b3 - d_b1)) / (-2 * u)
let gain_diff = g_a - g_b

* SAMPLING EDGES
* The bottom plates of Cs float when RST falls, which freezes the sampled charge; the top plates
* follow VIN until SP or SN falls, about 0.1 us later, and that reaches the sample only through
* the parasitics of the floating nodes. So delta is taken at RST. A samples at edges 2 and 4, B at
* 1 and 3, one of each sign; SP and SN are never high together, so their sum falls once an edge.
let s_a = v(spa) + v(sna)
let s_b = v(spb) + v(snb)
let delay_a = 0
let delay_b = 0
let top_a = 0
let top_b = 0
foreach n 1 2 3 4
  let odd = $n - 2*floor($n/2)
  let te = tedge0 + $n*tclk - 0.5u
  let tc = -1
  let tr = -1
  let ts = -1
  meas tran tc when v(clk)=$&vh rise=1 td=$&te
  if odd = 0
    meas tran tr when v(rsta)=$&vh fall=1 td=$&te
    meas tran ts when s_a=$&vh fall=1 td=$&te
  else
    meas tran tr when v(rstb)=$&vh fall=1 td=$&te
    meas tran ts when s_b=$&vh fall=1 td=$&te
  end
  if tc < te
    echo "error: no CLK edge after $&te s"
  end
  if tr < tc
    echo "error: no RST fall after the CLK edge at $&tc s"
  end
  if ts < tr
    echo "error: no SP/SN fall after the RST fall at $&tr s"
  end
  if ts > tc + 0.5u
    echo "error: no SP/SN fall within 0.5 us of the CLK edge at $&tc s"
  end
  if odd = 0
    let delay_a = delay_a + (tr - tc) / 2
    let top_a = top_a + (ts - tc) / 2
  else
    let delay_b = delay_b + (tr - tc) / 2
    let top_b = top_b + (ts - tc) / 2
  end
end
let delta_a_ns = delay_a * 1e9
let delta_b_ns = delay_b * 1e9
let top_a_ns = top_a * 1e9
let top_b_ns = top_b * 1e9

* FIGURES
set numdgt=10
print g_a > paths.txt
print g_b >> paths.txt
print gain_diff >> paths.txt
print delta_a_ns >> paths.txt
print delta_b_ns >> paths.txt
print top_a_ns >> paths.txt
print top_b_ns >> paths.txt
shell cat paths.txt
.endc
