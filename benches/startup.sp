vp_bias start-up bench: from the zero-current state (PD held high), PD released at 5 us
* vp_bias with its real load: four vp_ota on NB/PB (their PD follows the bias PD, as in the macro),
* plus one replica of the bias's PMOS reference unit (2u/2u on PB, drain held at 0.5 V) that reads
* the branch current Ib. PD = 1 clamps NB to VSS and PB to VDDA, so the run starts from the zero
* state itself; PD falls at 5 us with a 10 ns edge through 1 kOhm.
.include $ROOT/netlist/vp_ota.spice
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vref vref 0 0.3
Vpd pds 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
Rpd pds pd 1k
XB vddb 0 pd nb pb vp_bias
X1 vdd 0 vref o1 o1 nb pb pd vp_ota
X2 vdd 0 vref o2 o2 nb pb pd vp_ota
X3 vdd 0 vref o3 o3 nb pb pd vp_ota
X4 vdd 0 vref o4 o4 nb pb pd vp_ota
Co1 o1 0 2.2p
Co2 o2 0 2.2p
Co3 o3 0 2.2p
Co4 o4 0 2.2p
XMR drr pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Vrd drr 0 0.5

.control
tran 5n 40u 0 20n
let ib = i(vrd)
meas tran ib0 avg ib from=4u to=4.9u
meas tran ibf avg ib from=35u to=40u
let rel = abs(ib/ibf - 1)
meas tran tlast when rel=0.05 cross=last
let t_start_us = (tlast - 5u)*1e6
let ibias_ua = ibf*1e6
let ib0_na = ib0*1e9
meas tran ipdb avg i(vddb) from=4u to=4.9u
meas tran ionb avg i(vddb) from=35u to=40u
* start-up node S at the end: must sit near VSS (kicker off in the running state)
meas tran vs_end avg v(xb.s) from=35u to=40u
let ipd_bias_na = -ipdb*1e9
let ion_bias_ua = -ionb*1e6
print t_start_us ibias_ua ib0_na ion_bias_ua ipd_bias_na vs_end
.endc
.end
