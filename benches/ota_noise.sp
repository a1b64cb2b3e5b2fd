ota noise: vp_ota as the +y integrator in phase 1 with its real load, .noise at OUT, and Cs of the corner
* One vp_bias feeds four vp_ota as in the macro (its noise reaches OUT through the tail), and the OTA's
* INP sits on the top level's quiet VREF branch (200 kOhm rhigh, 2 pF). The load is that of
* benches/stability.sp in its integrating configuration: Ci = 1 pF through the on hold switch, 2.2 pF
* on the virtual ground, 0.32 pF on OUT. The state's noise density goes to vout.txt, and to
* figures.txt:
*   ota_out_uvrms    OUT noise integrated from 10 Hz to 1 GHz
*   ota_state_uvrms  noise across Ci (the integrator's state), 10 Hz to 1 GHz
*   cs_pf            one half's Cs array (vp_caps, 20 units) at this corner, from an ac current
*   temp_c           the temperature that the deck ran at
*   ota_vout_dc      OUT at the operating point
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

* INTEGRATOR
XI vdd 0 vrefq vg out nb pb pd vp_ota
Cci out cib 1p
XHI cib vdd vg 0 sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
Cvg vg 0 2.2p
Cout out 0 0.32p
* the DC point: 1e9 H from OUT to the virtual ground (a short at DC, an open above 10 Hz, and no
* noise); a resistor there would add its own kT/Ci, which is no part of the circuit
Ldc out vg 1e9

* the other three OTAs on the bias, in unity gain at VREFQ
X2 vdd 0 vrefq o2 o2 nb pb pd vp_ota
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
let temp_c = v(tempc)
echo "ota_vout_dc = $&ota_vout_dc" > figures.txt
echo "temp_c = $&temp_c" >> figures.txt

ac lin 1 100k 100k
let cs_pf = abs(imag(i(vcs))) / (2 * pi * 100e3) * 1e12
echo "cs_pf = $&cs_pf" >> figures.txt

noise v(out) vref dec 20 10 1g
setplot noise2
let ota_out_uvrms = onoise_total * 1e6
echo "ota_out_uvrms = $&ota_out_uvrms" >> figures.txt

* the state: the voltage across Ci, whose charge the resonance carries
noise v(out,cib) vref dec 20 10 1g
setplot noise4
let ota_state_uvrms = onoise_total * 1e6
echo "ota_state_uvrms = $&ota_state_uvrms" >> figures.txt
setplot noise3
wrdata vout.txt onoise_spectrum
.endc
.end
