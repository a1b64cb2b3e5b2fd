impulse: whole Veepath macro on transistors, woken from power-down, a pulse on VIN over two edges
* benches/whole.sh runs it with pulse = 0.2 V and with pulse = 0 side by side (one mismatch draw);
* model/measure.py fits the difference of the VOUT samples (review R4, R5): fc_hz, pole_radius and
* peak_gain_db of the worse path. The run without the pulse writes idd_ua (the whole supply while
* awake, clocks 10 to 206: whole 4-clock cycles) and ready_us to figures.txt.
.include $ROOT/netlist/veepath.spice
.include $ROOT/netlist/vp_path.spice

* rising edge n = 0 at 37.5 us (the 6th edge after PD falls at 10 us, where READY rises); a sample
* of clock n is VOUT 0.2 us before edge n+1; tstop = edge 207
.param tclk=5u tedge0=37.5u
* the pulse: 0.2 V for 7.5 us, its edges 1.25 us from any CLK edge, over rising edges 5 and 6
.param pulse=0.2 tp1={tedge0+4*tclk+3.75u} tp2={tedge0+6*tclk+1.25u}
.csparam pulse={pulse}

* SUPPLIES AND PINS
* supplies ramp in 2 us with PD high, as the datasheet asks (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
.include $ROOT/benches/clock.inc
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0)
RPD PDS PD 1k
VIN VINS 0 PWL(0 0.3 {tp1} 0.3 {tp1+10n} {0.3+pulse} {tp2} {0.3+pulse} {tp2+10n} 0.3)
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

XDUT VDDA VDDD 0 CLK PD VIN VREF VOUT READY veepath

* NEXT STAGE
* 0.2 pF cap_cmim through an NMOS switch closed while CLK is low
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
* READY's load: a standard input
CRDY READY 0 5f

.option klu
.save v(vout) v(ready) vdda#branch vddd#branch
.tran 20n {tedge0+207*tclk} 0 50n
.control
* the configuration's options throughout: every looser set tried stopped with "timestep too small"
* sooner or later (doc/notes/newton-overshoot-stack-nodes.md)
run
wrdata vout.txt v(vout)
if pulse = 0
  meas tran t_ready when v(ready)=0.5 rise=1
  meas tran ia avg vdda#branch from=87.5u to=1067.5u
  meas tran id avg vddd#branch from=87.5u to=1067.5u
  let ready_us = t_ready * 1e6
  let idd_ua = -(ia + id) * 1e6
  echo "ready_us = $&ready_us" > figures.txt
  echo "idd_ua = $&idd_ua" >> figures.txt
end
.endc
