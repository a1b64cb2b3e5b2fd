* rising edge n = 0 at 37.5 us, where READY rises; VIN stays at VREF for clocks 0 to 15, which give
* the fs/4 line of the P/N offsets, and the tone starts 2.5 us before edge 16, so that it meets the
* sampling edges at 45 degrees and both paths take non-zero samples; tstop = edge 217
.param tclk=5u tedge0=37.5u
.param amp=1m
.param tone0={tedge0+16*tclk-2.5u}

* OPTIONS
* the configuration's options through the supply ramp, PD's fall and the wake-up, ngspice's
* defaults from tloose on
.param tloose=40u
.csparam tloose={tloose}

* SUPPLIES AND PINS
* supplies ramp in 2 us with PD high (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 10n 10n {tclk/2-10n} {tclk})
RCLK CLKS CLK 1k
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0)
RPD PDS PD 1k
VTN VINS VINR 0 SIN(0 {amp} {freq} {tone0})
VIN VINR 0 0.3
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
.save v(vout)
.tran 20n {tedge0+217*tclk} 0 50n
.control
* trtol stays 7 under the defaults: XSPICE devices otherwise reset it to 1 at each resume
set xtrtol=7
stop when time = $&tloose
run
rusage accept
rusage traniter
option reltol=1e-3 trtol=7 vntol=1e-6 chgtol=1e-14
echo "options from $&tloose s: reltol $reltol trtol $trtol vntol $vntol chgtol $chgtol"
resume
rusage accept
rusage traniter
rusage time
wrdata vout.txt v(vout)
.endc
