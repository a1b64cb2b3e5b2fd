* rising edge n = 0 at 37.5 us (the 6th edge after PD falls at 10 us, where READY rises); a sample
* of clock n is taken 0.2 us before edge n+1; tstop = edge nclk
.param tclk=5u tedge0=37.5u
* the pulse: 0.2 V for 7.5 us, its edges 1.25 us from any CLK edge, over rising edges 5 and 6
.param pulse=0.2 tp1={tedge0+4*tclk+3.75u} tp2={tedge0+6*tclk+1.25u}
* supply current over whole 4-clock cycles from clock 10
.param tia={tedge0+10*tclk} tib={tedge0+(10+4*floor((nclk-11)/4))*tclk}
.csparam tia={tia}
.csparam tib={tib}
.csparam vhalf={vdd/2}

* OPTIONS
* The configuration's options through the supply ramp, PD's fall and the wake-up, ngspice's
* defaults from tloose on (loose = 0 keeps the configuration's throughout, for the tolerance study).
.param tloose=40u loose=1
.csparam tloose={tloose}
.csparam loose={loose}

* SUPPLIES AND PINS
* supplies ramp in 2 us with PD high, as the datasheet asks (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 10n 10n {tclk/2-10n} {tclk})
RCLK CLKS CLK 1k
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0)
RPD PDS PD 1k
VIN VINS 0 PWL(0 0.3 {tp1} 0.3 {tp1+10n} {0.3+pulse} {tp2} {0.3+pulse} {tp2+10n} 0.3)
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

* BREAKPOINTS
* Corners 3 and 7 ns into each CLK edge, so that ngspice steps finely while the logic switches:
* a 4 ns step across the divider's fall threw Q to -18 V and the run died (under the defaults).
VBRK BRK 0 PULSE(0 {vdd} {2.5u+3n} 4n 4n {tclk/2-4n} {tclk})
RBRK BRK 0 1meg

XDUT VDDA VDDD 0 CLK PD VIN VREF VOUT READY CKS PDI HOLD veepath_core
XSQ VDDD 0 CKS PDI HOLD READY vp_seq_cosim

* NEXT STAGE
* 0.2 pF cap_cmim through an NMOS switch closed while CLK is low
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
CRDY READY 0 5f

.option klu
.save v(vout) v(ready) v(xdut.xpa.out_p) v(xdut.xpa.out_n) v(xdut.xpb.out_p) v(xdut.xpb.out_n)
+ vdda#branch
.tran 20n {tedge0+nclk*tclk} 0 50n
.control
* trtol stays 7 under the defaults: XSPICE devices otherwise reset it to 1 at each resume
set xtrtol=7
if loose > 0.5
  stop when time = $&tloose
end
run
rusage accept
rusage traniter
if loose > 0.5
  option reltol=1e-3 trtol=7 vntol=1e-6 chgtol=1e-14
  echo "options from $&tloose s: reltol $reltol trtol $trtol vntol $vntol chgtol $chgtol"
  resume
  rusage accept
  rusage traniter
end
rusage time
set wr_singlescale
wrdata impulse.txt v(vout) v(xdut.xpa.out_p) v(xdut.xpa.out_n) v(xdut.xpb.out_p) v(xdut.xpb.out_n)
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran ia avg vdda#branch from=$&tia to=$&tib
let ready_us = t_ready * 1e6
let idd_ua = -ia * 1e6
echo "ready_us = $&ready_us"
echo "idd_ua = $&idd_ua"
.endc
