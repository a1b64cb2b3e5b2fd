* powerdown: the whole Veepath macro on transistors, awake and clocked, then put to sleep with PD;
* the clock stops low and later high. Supply currents are averaged from the transient after 60 us
* of settling in each state (not from an operating point): ipd_na from VDDA (the macro less the
* sequencer) is the worse of the two clock states, iseq_na from VDDD (the sequencer alone).
* The row powerdown_current runs this deck at 105 C at every process and supply corner.
.include $ROOT/netlist/veepath.spice

* supplies ramp in 2 us with PD high, as the datasheet asks (no power-on reset inside)
VDDA VDDA 0 PWL(0 0 2u {vdd})
VDDD VDDD 0 PWL(0 0 2u {vdd})
* clock: 14 periods of 200 kHz from 2.5 us (10 ns edges), then low from 70 us, then high from 180 us
VCLK CLKS 0 PWL(0 0 2.5u 0 2.51u {vdd} 5u {vdd} 5.01u 0 7.5u 0 7.51u {vdd} 10u {vdd} 10.01u 0
+ 12.5u 0 12.51u {vdd} 15u {vdd} 15.01u 0 17.5u 0 17.51u {vdd} 20u {vdd} 20.01u 0 22.5u 0 22.51u {vdd}
+ 25u {vdd} 25.01u 0 27.5u 0 27.51u {vdd} 30u {vdd} 30.01u 0 32.5u 0 32.51u {vdd} 35u {vdd} 35.01u 0
+ 37.5u 0 37.51u {vdd} 40u {vdd} 40.01u 0 42.5u 0 42.51u {vdd} 45u {vdd} 45.01u 0 47.5u 0 47.51u {vdd}
+ 50u {vdd} 50.01u 0 52.5u 0 52.51u {vdd} 55u {vdd} 55.01u 0 57.5u 0 57.51u {vdd} 60u {vdd} 60.01u 0
+ 62.5u 0 62.51u {vdd} 65u {vdd} 65.01u 0 67.5u 0 67.51u {vdd} 70u {vdd} 70.01u 0
+ 180u 0 180.01u {vdd})
RCLK CLKS CLK 1k
* PD: asleep at the start (as while the supplies ramp), awake from 10 us, asleep again from 60 us
VPD PDS 0 PWL(0 0 2u {vdd} 10u {vdd} 10.01u 0 60u 0 60.01u {vdd})
RPD PDS PD 1k
VIN VINS 0 0.3
RIN VINS VIN 10k
VREF VREFS 0 0.3
RREF VREFS VREF 10k

XDUT VDDA VDDD 0 CLK PD VIN VREF VOUT READY veepath

VNX NXG 0 0
XMNX VOUT NXG NXC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCNX NXC 0 cap_cmim w=11.5u l=11.5u
CRDY READY 0 5f

.control
save v(ready) vdda#branch vddd#branch
tran 20n 280u 0 100n
meas tran ready_awake find v(ready) at=55u
meas tran ia_low avg vdda#branch from=130u to=180u
meas tran ia_high avg vdda#branch from=230u to=280u
meas tran id_low avg vddd#branch from=130u to=180u
meas tran id_high avg vddd#branch from=230u to=280u
let ipd_low_na = -ia_low * 1e9
let ipd_high_na = -ia_high * 1e9
let ipd_na = 0.5 * (ipd_low_na + ipd_high_na + abs(ipd_low_na - ipd_high_na))
let iseq_low_na = -id_low * 1e9
let iseq_high_na = -id_high * 1e9
let iseq_na = 0.5 * (iseq_low_na + iseq_high_na + abs(iseq_low_na - iseq_high_na))
print ipd_na ipd_low_na ipd_high_na iseq_na ready_awake
.endc
