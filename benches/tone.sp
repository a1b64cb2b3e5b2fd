tone: whole Veepath macro on transistors, a 1 mV tone on VIN for 200 clocks
* benches/whole.sh runs it at 50 kHz and with amp = 0 side by side; model/measure.py reads the VOUT
* samples of clocks 120 to 199 less the idle run's, since the fs/4 line of the P/N offsets sits at
* the tone's own frequency
.include $ROOT/netlist/veepath.spice
.include $ROOT/netlist/vp_path.spice

* rising edge n = 0 at 37.5 us, where READY rises; tstop = edge 201
.param tclk=5u tedge0=37.5u
.param amp=1m freq=50k

* SUPPLIES AND PINS
* supplies ramp in 2 us with PD high (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
.include $ROOT/benches/clock.inc
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0)
RPD PDS PD 1k
* 45 degrees at the sampling edges (the tone starts 2.5 us before edge 0), so both paths take
* non-zero samples
VIN VINS 0 SIN(0.3 {amp} {freq} {tedge0-2.5u})
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

XDUT VDDA VDDD 0 CLK PD VIN VREF VOUT READY veepath

* NEXT STAGE
* 0.2 pF cap_cmim through an NMOS switch closed while CLK is low
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
CRDY READY 0 5f

.option klu
.save v(vout)
.tran 20n {tedge0+201*tclk} 0 50n
.control
* the configuration's options throughout: every looser set tried stopped with "timestep too small"
* sooner or later (doc/notes/newton-overshoot-stack-nodes.md)
run
wrdata vout.txt v(vout)
.endc
