vp_ota open-loop bench: A0 over the output range, GBW and PM with the integrating load, slew, Iq, Ioff
* One vp_bias feeds four vp_ota on NB/PB, as in the macro (the bias spread is the point).
*  X1: open loop held at a DC output (0.1 ... 0.5 V) by a servo through a 1e9 H inductor; the ac
*      stimulus enters INN through 1 F. OUT carries the integrating load: 0.32 pF to ground and
*      Ci = 1 pF and its hold switch (vp_sw's XMCP, 0.15/2.5 um, on) in series with the 2.2 pF of
*      the virtual ground.
*  X2: the integrator (Ci 1 pF through its hold switch, on, as in the path (review V7); Cs 2 pF
*      driven by a step source, 0.2 pF on INN, 0.32 pF on OUT),
*      held in unity-gain reset by an NMOS switch until 19 us as in the path, then integrating
*      (switch gate driven to -0.3 V when open, so its leakage does not blur the settling figure);
*      own supply for Iq.
*  X3: dummy in unity gain at VREF.   X4: PD = 1, own supply for Ioff.
.include $ROOT/netlist/vp_ota.spice
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vref vref 0 0.3
Vpd0 pd0s 0 0
Rpd0 pd0s pd0 1k
Vpd1 pd1s 0 {vdd}
Rpd1 pd1s pd1 1k
XB vdd 0 pd0 nb pb vp_bias
* ---- X1: servo-held open loop ----
X1 vdd 0 vref inn1 out1 nb pb pd0 vp_ota
Vtgt vtgt 0 0.3
E1 ns vref out1 vtgt 1
L1 ns inn1 1e9
C1 inn1 acs 1
Vac acs 0 dc 0 ac 1
Co1 out1 0 0.32p
Cci1 out1 cb1 1p
XH1 cb1 vdd nx1 0 sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
Cx1 nx1 0 2.2p
Rx1 nx1 vref 1e12
* ---- X2: integrator for slew and Iq ----
X2 vdd2 0 vref inn2 out2 nb pb pd0 vp_ota
Ci2 out2 cb2 1p
XH2 cb2 vdd2 inn2 0 sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
Cs2 inn2 stp 2p
Cp2 inn2 0 0.2p
Co2 out2 0 0.32p
XSW2 out2 rst2 inn2 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Vrst2 rst2s 0 pwl(0 {vdd} 19u {vdd} 19.01u -0.3)
Rrst2 rst2s rst2 1k
* Cs steps: -0.1 V at 20 us (OUT 0.3 -> 0.5 V), +0.2 V at 30 us (OUT 0.5 -> 0.1 V, the fall),
* -0.2 V at 40 us (OUT 0.1 -> 0.5 V, the rise); slew read from 20 % to 80 % of the 0.4 V swing
Vstp stp 0 pwl(0 0.3 20u 0.3 20.01u 0.2 30u 0.2 30.01u 0.4 40u 0.4 40.01u 0.2)
* ---- X3: dummy, X4: powered down ----
X3 vdd 0 vref o3 o3 nb pb pd0 vp_ota
Co3 o3 0 0.05p
X4 vdd4 0 vref o4 o4 nb pb pd1 vp_ota
Co4 o4 0 0.05p

.control
set lo = 1000
foreach vt 0.1 0.2 0.3 0.4 0.5
  alter vtgt dc = $vt
  ac lin 1 1 1
  let a0v = real(db(mag(v(out1)/v(inn1))))
  echo a0 at out $vt : $&a0v dB
  if a0v < $lo
    set lo = $&a0v
  end
end
echo a0_db = $lo
alter vtgt dc = 0.3
ac dec 40 10 100meg
let a = -v(out1)/v(inn1)
let amag = db(a)
let aph = 180/pi*cph(a)
meas ac ugf when amag=0
meas ac phu find aph at=ugf
let gbw_mhz = ugf/1e6
* open-loop phase margin at the unity crossing of A with the integrating load (not the loop
* gain: the loop with its real feedback is in benches/stability.sp)
let pm_ol_deg = 180 + phu
print gbw_mhz pm_ol_deg
tran 10n 50u 0 20n
* levels before and after each step, thresholds at 20 % and 80 % of the real swing
meas tran va find v(out2) at=29.9u
meas tran vb find v(out2) at=39.9u
meas tran vc find v(out2) at=49.9u
let thf1 = va - 0.2*(va-vb)
let thf2 = va - 0.8*(va-vb)
let thr1 = vb + 0.2*(vc-vb)
let thr2 = vb + 0.8*(vc-vb)
set thf1 = $&thf1
set thf2 = $&thf2
set thr1 = $&thr1
set thr2 = $&thr2
meas tran ts1 when v(out2)=$thf1 fall=1 from=30u
meas tran ts2 when v(out2)=$thf2 fall=1 from=30u
meas tran tr1 when v(out2)=$thr1 rise=1 from=40u
meas tran tr2 when v(out2)=$thr2 rise=1 from=40u
let slew_fall_vus = 0.6*(va-vb)/(ts2-ts1)/1e6
let slew_rise_vus = 0.6*(vc-vb)/(tr2-tr1)/1e6
let slew_vus = min(slew_fall_vus, slew_rise_vus)
* settling of the integrator in one phase 1 (2.5 us) after a 0.4 V output step: relative error
* against the settled level at that time, drawn back along the drift of the last 4.9 us (the hold
* switch's gate leaks into the virtual ground while it is on: about 80 pA at tt, 0.9 nA at ff_hot)
meas tran vf25 find v(out2) at=32.5u
meas tran vr25 find v(out2) at=42.5u
meas tran vf5 find v(out2) at=35u
meas tran vr5 find v(out2) at=45u
let vfs = vf5 - (vb-vf5)*2.5/4.9
let vrs = vr5 - (vc-vr5)*2.5/4.9
let settle_err = max(abs(vf25-vfs)/abs(va-vb), abs(vr25-vrs)/abs(vc-vb))
meas tran iq avg i(vdd2) from=15u to=18.9u
meas tran ioff avg i(vdd4) from=15u to=18.9u
meas tran vo2 avg v(out2) from=15u to=18.9u
let iq_ua = -iq*1e6
let ioff_na = -ioff*1e9
print va vb vc slew_fall_vus slew_rise_vus slew_vus settle_err iq_ua ioff_na vo2
.endc
.end
