path retention: one vp_path (path A) clocked by vp_clkgen, a step of u on VIN, then held for a count of A's active clocks
* The circuit is that of benches/path.sp. The model bench runs this deck once for each level u
* (u = 0 is the baseline) and reads D = OUT_P - OUT_N from vout.txt. The sampling edges of both
* paths go to figures.txt. vp_path is the cells' own: the drawn path's extraction where the
* configuration lists its layout. Path B's two OTAs load the bias as schematic vp_ota.
.include $ROOT/netlist/vp_ota.spice

* HOLD falls 1 ns after rising edge 7 (37.5 us), which starts clock n = 0 (A active). A samples
* the step at rising edge 2 (sign -, so y_P = -u). D(k) is read 0.2 us before rising edge 3 + 2k,
* at the end of A's active clock 2 + 2k.
.param tclk=5u tedge0=37.5u u=0.2 steps=10
.csparam vh={vdd/2}
.csparam tedge0={tedge0}
.csparam tclk={tclk}

VDDA VDDA 0 PWL(0 0 2u {vdd})
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 10n 10n {tclk/2-10n} {tclk})
RCLK CLKS CLK 1k
VPD PDS 0 PWL(0 0 2u {vdd} 4u {vdd} 4.01u 0)
RPD PDS PD 1k
VHOLD HOLDS 0 PWL(0 0 2u {vdd} 37.501u {vdd} 37.511u 0)
RHOLD HOLDS HOLD 1k
VIN VINS 0 PWL(0 0.3 43.75u 0.3 43.76u {0.3+u} 48.75u {0.3+u} 48.76u 0.3)
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k
* the quiet branch as in the top: 200 kOhm rhigh and 2 pF
XRQ VREF VREFQ 0 rhigh w=0.5u l=72u b=0
XDQ VREFQ 0 cap_cmim w=36.5u l=36.5u
XDC VREF 0 cap_cmim w=51.6u l=51.6u

XRX VDDA 0 PD PDI PDIB vp_pdrx
XBI VDDA 0 PDI NB PB vp_bias
XCG VDDA 0 CLK PDI HOLD 0 RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA
+ RSTB CIB TMB SMB SPB SNB SHB RDB CHB RPB RNB CKS vp_clkgen
CCKS CKS 0 5f
XP VDDA 0 VIN VREFQ VREF VOUT NB PB PDI RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA vp_path
* path B's gate loads on its phase lines, and B's share of NB/PB (two OTAs' gates)
CRSTB RSTB 0 8f
CCIB CIB 0 3f
CTMB TMB 0 1f
CSMB SMB 0 2f
CSPB SPB 0 6f
CSNB SNB 0 6f
CSHB SHB 0 5f
CRDB RDB 0 2f
CCHB CHB 0 1f
CRPB RPB 0 2f
CRNB RNB 0 2f
XO1 VDDA 0 VREFQ VREFQ DUMO1 NB PB PDI vp_ota
XO2 VDDA 0 VREFQ VREFQ DUMO2 NB PB PDI vp_ota
* VOUT's next stage
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u

.option klu
.save v(xp.out_p) v(xp.out_n) v(clks) v(rsta) v(rstb)
.tran 20n {tedge0+(3+2*steps)*tclk} 0 50n
.control
run
let d = v(xp.out_p) - v(xp.out_n)
wrdata vout.txt d

* SAMPLING EDGES
* each path samples where its RST falls, at the rising edge that starts its active clock (A in
* even clocks n, B in odd ones); the delay is taken from the 50 % point of the CLK source
let delay_a = 0
let delay_b = 0
foreach n 1 2 3 4 5 6
  let odd = $n - 2*floor($n/2)
  let te = tedge0 + $n*tclk - 0.5u
  let tc = -1
  let tr = -1
  meas tran tc when v(clks)=$&vh rise=1 td=$&te
  if odd = 0
    meas tran tr when v(rsta)=$&vh fall=1 td=$&te
  else
    meas tran tr when v(rstb)=$&vh fall=1 td=$&te
  end
  if tc < te
    echo "error: no CLK edge after $&te s"
  end
  if tr < tc
    echo "error: no RST fall after the CLK edge at $&tc s"
  end
  if tr > tc + 0.5u
    echo "error: no RST fall after the CLK edge at $&tc s"
  end
  if odd = 0
    let delay_a = delay_a + (tr - tc) / 3
  else
    let delay_b = delay_b + (tr - tc) / 3
  end
end
let delay_a_ns = delay_a * 1e9
let delay_b_ns = delay_b * 1e9
echo "delay_a_ns = $&delay_a_ns" > figures.txt
echo "delay_b_ns = $&delay_b_ns" >> figures.txt
rusage trantime
.endc
