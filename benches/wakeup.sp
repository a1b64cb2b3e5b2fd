wakeup: whole Veepath macro on transistors, woken twice: from a clean start and after a burst
* It wakes once from a clean start (the reference), resonates at full scale after a 50 kHz burst,
* is put to sleep with PD at a peak, and is released at one of four fixed CLK phases (trel: 20 ns
* before and after a rising edge, mid-high, mid-low; review R7, R8), one run each with one mismatch
* draw, side by side through benches/whole.sh. model/measure.py prints the worst of the four runs:
* t_ready_us (release to READY), settle_mv (OTA outputs at READY against their reset level) and
* residue_mv (VOUT over 8 clocks after READY against the clean wake-up, VIN at VREF).
.include $ROOT/netlist/veepath.spice
.include $ROOT/benches/vp_seq_cosim.spice

* rising edges at 2.5 us + k 5 us; the first READY at 37.5 us (edge 7)
.param tclk=5u
* burst: 35 mV at 50 kHz from 86.25 us to 166.25 us (4 whole periods cancel it after), sampled at
* 45 degrees so that both paths take it; about 0.2 V at VOUT after its 16 clocks
* PD again at 176.25 us (end of a phase 2, a peak), released near edge 39 (197.5 us)
.param trel=197.48u

* OPTIONS
* The configuration's options through the supply ramp and the first wake-up, and again from before
* PD rises through the release and the second wake-up; ngspice's defaults over the burst between
* (loose = 0 keeps the configuration's throughout, for the tolerance study).
.param tloose=40u ttight=175u loose=1
.csparam loose={loose}
.csparam tloose={tloose}
.csparam ttight={ttight}

* supplies ramp in 2 us with PD high, as the datasheet asks (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 10n 10n {tclk/2-10n} {tclk})
RCLK CLKS CLK 1k
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0 176.25u 0 176.26u {vdd} {trel} {vdd} {trel+10n} 0)
RPD PDS PD 1k
VB1 VINS VB 0 SIN(0 35m 50k 86.25u)
VB2 VB VINR 0 SIN(0 -35m 50k 166.25u)
VINR VINR 0 0.3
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

VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
CRDY READY 0 5f

.save v(vout) v(ready) v(xdut.xpa.out_p) v(xdut.xpa.out_n) v(xdut.xpb.out_p) v(xdut.xpb.out_n)
.tran 10n 280u 0 50n
.control
* trtol stays 7 under the defaults: XSPICE devices otherwise reset it to 1 at each resume
set xtrtol=7
if loose > 0.5
  stop when time = $&tloose
  stop when time = $&ttight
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
  option reltol=1e-4 trtol=1 vntol=1e-5 chgtol=1e-15
  echo "options from $&ttight s: reltol $reltol trtol $trtol vntol $vntol chgtol $chgtol"
  resume
  rusage accept
  rusage traniter
end
rusage time
set wr_singlescale
wrdata vout.txt v(vout) v(ready) v(xdut.xpa.out_p) v(xdut.xpa.out_n) v(xdut.xpb.out_p) v(xdut.xpb.out_n)
.endc
