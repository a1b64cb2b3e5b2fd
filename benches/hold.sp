hold: whole Veepath macro from power-up through HOLD (sequencer co-simulated), VREF pin while the paths are held
* The T-switch middles float in HOLD, so no OTA drives the VREF pin through its 10 kOhm source:
* vref_hold_mv is the largest distance of the pin from its 0.3 V source over the last 7 us of HOLD
* (30 to 37 us), once the bias and the OTAs have started (their start kicks the pin through Cs).
* ch_mv: the largest distance of a common-mode hold cap Ch from its OTA output at 37 us, which CH
* keeps joined through HOLD so that the first SH after READY moves no common mode.
.include $ROOT/netlist/veepath.spice
.include $ROOT/benches/vp_seq_cosim.spice

.param tclk=5u

* SUPPLIES AND PINS
* supplies ramp in 2 us with PD high (no power-on reset inside); PD falls at 10 us, READY at 37.5 us
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 10n 10n {tclk/2-10n} {tclk})
RCLK CLKS CLK 1k
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0)
RPD PDS PD 1k
VIN VINS 0 0.3
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

XDUT VDDA VDDD 0 CLK PD VIN VREF VOUT READY CKS PDI HOLD veepath_core
XSQ VDDD 0 CKS PDI HOLD READY vp_seq_cosim

* NEXT STAGE
VNX NXG 0 PULSE({vdd} 0 2.5u 10n 10n {tclk/2-10n} {tclk})
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
CRDY READY 0 5f

.control
* XSPICE devices cut trtol to 1 unless xtrtol holds a number (a bare 'set xtrtol' is not enough);
* with it, any trtol above 1 becomes that number, here ngspice's default.
set xtrtol=7
save v(vref) v(ready) v(xdut.xpa.out_p) v(xdut.xpa.cht_p) v(xdut.xpa.out_n) v(xdut.xpa.cht_n) v(xdut.xpb.out_p) v(xdut.xpb.cht_p) v(xdut.xpb.out_n) v(xdut.xpb.cht_n)
tran 20n 37u 0 50n
meas tran vmax max v(vref) from=30u to=37u
meas tran vmin min v(vref) from=30u to=37u
let vref_hold_mv = 1000*abs(vmax - 0.3)
if abs(vmin - 0.3) > abs(vmax - 0.3)
  let vref_hold_mv = 1000*abs(vmin - 0.3)
end
echo "vref_hold_mv = $&vref_hold_mv"
meas tran oap find v(xdut.xpa.out_p) at=37u
meas tran cap find v(xdut.xpa.cht_p) at=37u
meas tran oan find v(xdut.xpa.out_n) at=37u
meas tran can find v(xdut.xpa.cht_n) at=37u
meas tran obp find v(xdut.xpb.out_p) at=37u
meas tran cbp find v(xdut.xpb.cht_p) at=37u
meas tran obn find v(xdut.xpb.out_n) at=37u
meas tran cbn find v(xdut.xpb.cht_n) at=37u
let dd = vector(4)
let dd[0] = abs(oap - cap)
let dd[1] = abs(oan - can)
let dd[2] = abs(obp - cbp)
let dd[3] = abs(obn - cbn)
let ch_mv = 1000*vecmax(dd)
echo "ch_mv = $&ch_mv"
.endc
