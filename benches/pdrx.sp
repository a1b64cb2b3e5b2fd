pdrx bench: vp_pdrx thresholds, hysteresis and static supply current
* PD through 1 kOhm: a slow ramp up (0 to VDD in 20 us) and down for the thresholds (PD read at the
* pin side of the 1 kOhm where PDI crosses VDD/2; the gate draws no current, so both sides agree),
* held high and low for the leakage. A 10 ns edge pair at the end checks the outputs follow.
* PDI loaded as in the macro: about 1 pF (the bias start-up's two 0.5u x 80u gates, the four OTAs'
* PD gates, the clock generator and the sequencer); PDIB with 60 fF.
VDD vdda 0 {vdd}
VPD pds 0 pwl(0 0 5u 0 25u {vdd} 45u {vdd} 65u 0 85u 0 85.01u {vdd} 87u {vdd} 87.01u 0 90u 0)
RPD pds pd 1k
XDUT vdda 0 pd pdi pdib vp_pdrx
CL1 pdi 0 1p
CL2 pdib 0 60f
.control
save vdda pd pdi pdib i(vdd)
tran 2n 90u 0 20n
let vh = v(vdda)[0]/2
meas tran vth_rise_v find v(pd) when v(pdi)=$&vh rise=1
meas tran vth_fall_v find v(pd) when v(pdi)=$&vh fall=1
meas tran ihi avg i(vdd) from=35u to=45u
meas tran ilo avg i(vdd) from=75u to=85u
meas tran tpd_r trig v(pd) val=$&vh rise=2 targ v(pdi) val=$&vh rise=2
meas tran tpd_f trig v(pd) val=$&vh fall=2 targ v(pdi) val=$&vh fall=2
meas tran tpdb_r trig v(pd) val=$&vh rise=2 targ v(pdib) val=$&vh fall=2
let hyst_mv = (vth_rise_v - vth_fall_v)*1000
let ileak_na = -ihi*1e9
let ileak_low_na = -ilo*1e9
let tpd_r_ns = tpd_r*1e9
let tpd_f_ns = tpd_f*1e9
let tpdb_r_ns = tpdb_r*1e9
let v10 = 0.1*v(vdda)[0]
let v90 = 0.9*v(vdda)[0]
meas tran tr_pdi trig v(pdi) val=$&v10 rise=2 targ v(pdi) val=$&v90 rise=2
meas tran tf_pdi trig v(pdi) val=$&v90 fall=2 targ v(pdi) val=$&v10 fall=2
let tr_pdi_ns = tr_pdi*1e9
let tf_pdi_ns = tf_pdi*1e9
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "ileak_na = $&ileak_na"
echo "ileak_low_na = $&ileak_low_na"
echo "tpd_rise_ns = $&tpd_r_ns"
echo "tpd_fall_ns = $&tpd_f_ns"
echo "tpdb_ns = $&tpdb_r_ns"
echo "tr_pdi_ns = $&tr_pdi_ns"
echo "tf_pdi_ns = $&tf_pdi_ns"
.endc
.end
