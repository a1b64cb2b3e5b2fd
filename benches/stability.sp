vp_ota stability bench: loop gain in unity-gain reset and in the integrating configuration
* One vp_bias feeds four vp_ota (two under test, two dummies at VREF in unity gain).
* Loop broken at the OTA's INN gate (a gate: breaking there does not unload the loop): the
* feedback node nb_ drives INN through 1e9 H (closed at DC, open at ac) and the ac stimulus enters
* INN through 1 F. Loop gain T = -v(feedback node)/v(INN).
*  XR: reset. OUT joined to the virtual ground by one NMOS switch (w=0.5u l=0.5u, gate at VDDA),
*      2.2 pF on the virtual ground, 0.05 pF on OUT; Ci hangs off the virtual ground through its
*      hold switch, open (gate at 0).
*  XI: integrating. Ci = 1 pF from OUT to the virtual ground through vp_sw's hold switch (XMCP,
*      0.15/2.5 um, gate at VDDA: about 100 kOhm in the loop, review V7), 2.2 pF on the virtual
*      ground, 0.32 pF on OUT (common-mode hold cap, next stage, wire); beta about 1/3.2. A 10 MOhm
*      resistor OUT to the virtual ground gives the DC point (the hold switch leaks about 1 nA into
*      the virtual ground at ff_hot, which 1 GOhm turned into a volt; 10 MOhm is 80 times Ci's
*      impedance at 1 MHz).
.include $ROOT/netlist/vp_ota.spice
Vdd vdd 0 {vdd}
Vref vref 0 0.3
Vpd0 pd0s 0 0
Rpd0 pd0s pd0 1k
XB vdd 0 pd0 nb pb vp_bias
* ---- reset ----
XR vdd 0 vref innr outr nb pb pd0 vp_ota
XSW outr vdd vgr 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Cvgr vgr 0 2.2p
Cor outr 0 0.05p
Ccr outr cibr 1p
XHR cibr 0 vgr 0 sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
LR vgr innr 1e9
CR innr acr 1
VacR acr 0 dc 0 ac 1
* ---- integrating ----
XI vdd 0 vref inni outi nb pb pd0 vp_ota
Cci outi cibi 1p
XHI cibi vdd vgi 0 sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
Cvgi vgi 0 2.2p
Coi outi 0 0.32p
Rdci outi vgi 1e7
LI vgi inni 1e9
CI inni aci 1
VacI aci 0 dc 0 ac 1
* ---- dummies ----
X3 vdd 0 vref o3 o3 nb pb pd0 vp_ota
X4 vdd 0 vref o4 o4 nb pb pd0 vp_ota

.control
op
print v(outr) v(outi) v(nb) v(pb)
ac dec 50 10 1g
let tr = -v(vgr)/v(innr)
let trdb = db(tr)
let trph = 180/pi*cph(tr)
meas ac ugf_r when trdb=0
meas ac ph_r find trph at=ugf_r
let ti = -v(vgi)/v(inni)
let tidb = db(ti)
let tiph = 180/pi*cph(ti)
meas ac ugf_i when tidb=0
meas ac ph_i find tiph at=ugf_i
let pm_reset_deg = 180 + ph_r
let pm_int_deg = 180 + ph_i
let pm_deg = min(pm_reset_deg, pm_int_deg)
let ugf_mhz = ugf_r/1e6
let ugf_int_mhz = ugf_i/1e6
let t0db_reset = trdb[0]
let t0db_int = tidb[0]
print pm_reset_deg pm_int_deg pm_deg ugf_mhz ugf_int_mhz t0db_reset t0db_int
.endc
.end
