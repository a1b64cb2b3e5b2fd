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
* CLK: 200 kHz, 10 ns edges drawn as ten 1 ns segments, which keeps each time step inside an edge
* to 1 ns (doc/notes/long-run-options.md)
VCLK CLKS 0 PWL(0 0 2.5u 0 2501n {0.1*vdd} 2502n {0.2*vdd} 2503n {0.3*vdd} 2504n {0.4*vdd} 2505n
+ {0.5*vdd} 2506n {0.6*vdd} 2507n {0.7*vdd} 2508n {0.8*vdd} 2509n {0.9*vdd} 2510n {1*vdd} 5u {vdd}
+ 5001n {0.9*vdd} 5002n {0.8*vdd} 5003n {0.7*vdd} 5004n {0.6*vdd} 5005n {0.5*vdd} 5006n {0.4*vdd}
+ 5007n {0.3*vdd} 5008n {0.2*vdd} 5009n {0.1*vdd} 5010n {0*vdd} 7.5u 0) r=2.5u
RCLK CLKS CLK 1k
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
