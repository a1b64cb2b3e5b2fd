ota noise: vp_ota in phase 1 and in unity-gain reset with their real loads, .noise of each sampled node, and Cs of the corner
* One vp_bias feeds four vp_ota as in the macro (its noise reaches OUT through the tail): the +y
* integrator in phase 1, one OTA of the idle path in unity-gain reset and two dummies. Every INP
* sits on the top level's quiet VREF branch (200 kOhm rhigh, 2 pF). figures.txt takes:
*   ota_out_uvrms       phase 1: OUT noise, 10 Hz to 1 GHz
*   ota_state_uvrms     phase 1: noise across Ci (the integrator's state), 10 Hz to 1 GHz
*   ota_reset_cs_uvrms  reset: noise across Cs, 10 Hz to 1 GHz
*   cs_pf               one half's Cs array (vp_caps, 20 units) at this corner, from an ac current
*   temp_c              the temperature that the deck ran at
*   ota_vout_dc         phase 1: OUT at the operating point
*   ota_reset_vg_dc     reset: the virtual ground at the operating point
* vout.txt takes the state's density in phase 1, reset.txt that across Cs in reset.
* No .option klu: KLU breaks .noise.
.include $ROOT/netlist/vp_ota.spice
.include $ROOT/netlist/vp_caps.spice
Vdd vdd 0 {vdd}
Vpd pds 0 0
Rpd pds pd 1k

* VREF from its 10 kOhm source (outside the macro: no noise), the pin's 4 pF, the quiet branch
Vref vrefs 0 0.3 ac 1
Rref vrefs vref 10k noisy=0
XDC vref 0 cap_cmim w=51.6u l=51.6u
XRQ vref vrefq 0 rhigh w=0.5u l=72u b=0
XDQ vrefq 0 cap_cmim w=36.5u l=36.5u

XB vdd 0 pd nb pb vp_bias

* PHASE 1
* the load of benches/stability.sp in its integrating configuration: Ci = 1 pF through the on hold
* switch, 2.2 pF on the virtual ground, 0.32 pF on OUT
XI vdd 0 vrefq vg out nb pb pd vp_ota
Cci out cib 1p
XHI cib vdd vg 0 sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
Cvg vg 0 2.2p
Cout out 0 0.32p
* the DC point: 1e9 H from OUT to the virtual ground (a short at DC, an open above 10 Hz, and no
* noise); a resistor there would add its own kT/Ci, which is no part of the circuit
Ldc out vg 1e9

* UNITY-GAIN RESET
* vp_sw and vp_caps of the +y half in the idle clock: RST, SM and one of SP/SN high, CI, TM, SH,
* CH and RP low. Cs goes from the virtual ground to the VREF pin through its sampling switch
* (VIN is outside the macro, as quiet as VREF), Cm to the VREF pin through its switch, Ci hangs from
* OUT with its bottom plate open.
XR vdd 0 vrefq vgr outr nb pb pd vp_ota
XR1 outr vdd mr 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ T-switch, on
XR2 mr vdd vgr 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR3 mr 0 vref 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ T middle, off
XRH cibr 0 vgr 0 sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   $ hold, off
XRS cstr vdd vref 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ sampling, on
XRM cmtr vdd vref 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ Cm top, on
XRC outr 0 chtr 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ Ch, off
XRO outr 0 vref 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ commutator, off
XCR outr cibr 0 0 cstr vgr 0 0 cmtr vgr 0 chtr 0 0 vp_caps
* wire on OUT, as the stability bench's reset load
Cwr outr 0 0.05p

* the two dummies on the bias, in unity gain at VREFQ
X3 vdd 0 vrefq o3 o3 nb pb pd vp_ota
X4 vdd 0 vrefq o4 o4 nb pb pd vp_ota

* SAMPLING CAPACITOR
Vcs cst 0 dc 0 ac 1
XCS 0 0 0 0 cst 0 0 0 0 0 0 0 0 0 vp_caps

* the simulator's own temperature, read back
BTEMP tempc 0 V=temper
RTEMP tempc 0 1meg noisy=0
.control
op
let ota_vout_dc = v(out)
let ota_reset_vg_dc = v(vgr)
let temp_c = v(tempc)
echo "ota_vout_dc = $&ota_vout_dc" > figures.txt
echo "ota_reset_vg_dc = $&ota_reset_vg_dc" >> figures.txt
echo "temp_c = $&temp_c" >> figures.txt

ac lin 1 100k 100k
let cs_pf = abs(imag(i(vcs))) / (2 * pi * 100e3) * 1e12
echo "cs_pf = $&cs_pf" >> figures.txt

noise v(out) vref dec 20 10 1g
setplot noise2
let ota_out_uvrms = onoise_total * 1e6
echo "ota_out_uvrms = $&ota_out_uvrms" >> figures.txt

* phase 1: the voltage across Ci, whose charge the resonance carries
noise v(out,cib) vref dec 20 10 1g
setplot noise4
let ota_state_uvrms = onoise_total * 1e6
echo "ota_state_uvrms = $&ota_state_uvrms" >> figures.txt
setplot noise3
wrdata vout.txt onoise_spectrum

* reset: the voltage across Cs, which it holds once RST opens. Not the virtual ground alone: above
* Cs's own corner the sampling switch's noise moves both plates together, and only their
* difference is held.
noise v(cstr,vgr) vref dec 20 10 1g
setplot noise6
let ota_reset_cs_uvrms = onoise_total * 1e6
echo "ota_reset_cs_uvrms = $&ota_reset_cs_uvrms" >> figures.txt
setplot noise5
wrdata reset.txt onoise_spectrum
.endc
.end
