* record: one transient of the whole Veepath macro on transistors, for the runs recorded by hand
* (README, "Recorded runs"): woken from power-down, then for nclk clocks with VIN = VREF + a pulse
* over rising edges 5 and 6 (as in the impulse bench) + a tone of amp at freq, 45 degrees at the sampling edges.
* One point a run: signoff sim ... --at pulse=0,0.2 gives the impulse bench's two records as two
* runs side by side; model/measure.py then reads the two vout.txt files.
.include $ROOT/netlist/veepath.spice
.include $ROOT/netlist/vp_path.spice

.param tclk=5u tedge0=37.5u nclk=64
.param pulse=0 amp=0 freq=50k
* loose = 1: reltol and vntol at ngspice's defaults in place of the configuration's tight ones, for
* the tolerance study (doc/notes/long-run-options.md)
.param loose=0
.csparam loose={loose}
.param tp1={tedge0+4*tclk+3.75u} tp2={tedge0+6*tclk+1.25u}

* supplies ramp in 2 us with PD high (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
.include $ROOT/benches/clock.inc
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0)
RPD PDS PD 1k
VIP VINS VINT 0 PWL(0 0 {tp1} 0 {tp1+10n} {pulse} {tp2} {pulse} {tp2+10n} 0)
* the tone starts 2.5 us before edge 0: 45 degrees at the sampling edges, so both paths take it
VIT VINT VINR 0 SIN(0 {amp} {freq} {tedge0-2.5u})
VIR VINR 0 0.3
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

XDUT VDDA VDDD 0 CLK PD VIN VREF VOUT READY veepath

VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
CRDY READY 0 5f

.option klu
.save v(vout) v(ready) vdda#branch vddd#branch
.tran 20n {tedge0+(nclk+1)*tclk} 0 50n
.control
if loose > 0.5
  option reltol=1e-3 vntol=1e-6
end
run
wrdata vout.txt v(vout)
meas tran t_ready when v(ready)=0.5 rise=1
let ready_us = t_ready * 1e6
meas tran ia avg vdda#branch from=87.5u to=347.5u
meas tran id avg vddd#branch from=87.5u to=347.5u
let idd_ua = -(ia + id) * 1e6
print ready_us idd_ua
rusage cputime
.endc
