* path_step: the drawn vp_path (extracted), clocked by vp_clkgen and biased by vp_bias, one step
* Path A as in benches/path.sp with one input step u = +0.2 V, so y_P = -0.2 V and y_N = +0.2 V
* (the hold switch's worst leak), held for four more active clocks with VIN at VREF:
*   g_p  = (D(0) - D(-1)) / (-2u), D = OUT_P - OUT_N at the end of A's active clock
*   mu_p = 1 - ((D(4) - D(-1)) / (D(0) - D(-1)))^(1/4), the loss per active clock of A
* An even count of steps: D moves by about 0.6 mV with the read sign c, so D(4) is read under the
* same sign as D(0) (doc/notes/model-path-retention.md).
* vp_path comes from its layout (signoff/vp_path.toml); its drivers are the schematics below.

* rising edges at 2.5 us + k 5 us; HOLD falls 1 ns after edge 7 (37.5 us), so clock n = 0 (A active)
* starts there; samples 0.2 us before a rising edge: D(-1) at 42.3 us (end of n = 0), D(0) at
* 52.3 us (end of n = 2), D(4) at 92.3 us (end of n = 10)
.param tclk=5u

* SUPPLIES AND PINS
VDDA VDDA 0 PWL(0 0 2u {vdd})
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 10n 10n {tclk/2-10n} {tclk})
RCLK CLKS CLK 1k
VPD PDS 0 PWL(0 0 2u {vdd} 4u {vdd} 4.01u 0)
RPD PDS PD 1k
VHOLD HOLDS 0 PWL(0 0 2u {vdd} 37.501u {vdd} 37.511u 0)
RHOLD HOLDS HOLD 1k
VIN VINS 0 PWL(0 0.3 43.75u 0.3 43.76u 0.5 48.75u 0.5 48.76u 0.3)
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k
* the quiet branch as in the top: 200 kOhm rhigh and 2 pF
XRQ VREF VREFQ 0 rhigh w=0.5u l=72u b=0
XDQ VREFQ 0 cap_cmim w=36.5u l=36.5u
XDC VREF 0 cap_cmim w=51.6u l=51.6u

* PATH A AND ITS DRIVERS
.include $ROOT/netlist/vp_pdrx.spice
.include $ROOT/netlist/vp_bias.spice
.include $ROOT/netlist/vp_clkgen.spice
.include $ROOT/netlist/vp_ota.spice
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

* NEXT STAGE
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u

.control
save v(xp.out_p) v(xp.out_n)
tran 20n 92.4u 0 50n
meas tran pb find v(xp.out_p) at=42.3u
meas tran nb find v(xp.out_n) at=42.3u
meas tran p0 find v(xp.out_p) at=52.3u
meas tran n0 find v(xp.out_n) at=52.3u
meas tran p4 find v(xp.out_p) at=92.3u
meas tran n4 find v(xp.out_n) at=92.3u
let g_p = ((p0 - n0) - (pb - nb)) / (-2 * 0.2)
let ratio = ((p4 - n4) - (pb - nb)) / ((p0 - n0) - (pb - nb))
let mu_p = 1 - exp(ln(ratio) / 4)
echo "g_p = $&g_p"
echo "mu_p = $&mu_p"
.endc
