* tone: the whole Veepath macro on transistors, woken from power-down, with a 1 mV tone on VIN for
* 200 clocks: 50 kHz (the main function), then 45 kHz (its image at 55 kHz shows the per-path
* sampling signs, review R2), then VIN at VREF (the fs/4 line of the P/N offset difference, R3),
* all with one mismatch draw. model/measure.py reads the VOUT samples of clocks 120 to 199 (whole
* periods of both tones), less the idle run's, for gain_db, freq_hz, fs4_line_mv and at45_*.
.include $ROOT/netlist/veepath.spice
.include $ROOT/netlist/vp_path.spice

* rising edge n = 0 at 37.5 us (READY rises there); the .control lines
* spell out tstop = edge 201 = 1042.5 us
.param tclk=5u tedge0=37.5u
.param amp=1m freq=50k

* supplies ramp in 2 us with PD high, as the datasheet asks (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 10n 10n {tclk/2-10n} {tclk})
RCLK CLKS CLK 1k
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0)
RPD PDS PD 1k
* the tone's phase is 45 degrees at the sampling edges (it starts 2.5 us before edge 0), so that at
* 50 kHz both paths take non-zero samples (at 0 degrees path A would sample only zero crossings)
VIN VINS 0 SIN(0.3 {amp} {freq} {tedge0-2.5u})
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

XDUT VDDA VDDD 0 CLK PD VIN VREF VOUT READY veepath

* VOUT's next stage: 0.2 pF cap_cmim through an NMOS switch closed while CLK is low
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
CRDY READY 0 5f

.control
save v(vout)
tran 20n 1042.5u 0 50n
wrdata tone50.txt v(vout)
alterparam freq=45k
reset
tran 20n 1042.5u 0 50n
wrdata tone45.txt v(vout)
alterparam amp=0
reset
tran 20n 1042.5u 0 50n
wrdata idle.txt v(vout)
.endc
