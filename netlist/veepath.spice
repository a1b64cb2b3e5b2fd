.subckt veepath VDDA VDDD VSS CLK PD VIN VREF VOUT READY
* ---- core: everything but the sequencer ----
XCORE VDDA VDDD VSS CLK PD VIN VREF VOUT READY CKS PDI HOLD veepath_core
* ---- wake-up sequencer (sg13g2_stdcell netlist from rtl/vp_seq.sv), clocked by the clock
* generator's gated clock CKS ----
XSQ VDDD VSS CKS PDI HOLD READY vp_seq
.ends veepath

* The whole-circuit benches other than powerdown co-simulate the sequencer on the core's last
* ports (benches/vp_seq_cosim.spice). VDDD is not used inside: it keeps veepath's port order.
.subckt veepath_core VDDA VDDD VSS CLK PD VIN VREF VOUT READY CKS PDI HOLD
* ---- PD receiver: the only place that reads the PD pin (review R8) ----
* PD must be high while the supplies ramp: there is no power-on reset inside
XRX VDDA VSS PD PDI PDIB vp_pdrx
* ---- bias: one beta multiplier for the four OTAs ----
XBI VDDA VSS PDI NB PB vp_bias
* ---- clock generator: phases of both paths ----
XCG VDDA VSS CLK PDI HOLD READY RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA
+ RSTB CIB TMB SMB SPB SNB SHB RDB CHB RPB RNB CKS vp_clkgen
* ---- the two paths; their output commutators share VOUT ----
XPA VDDA VSS VIN VREFQ VREF VOUT NB PB PDI RSTA CIA TMA SMA SPA SNA SHA RDA CHA RPA RNA vp_path
XPB VDDA VSS VIN VREFQ VREF VOUT NB PB PDI RSTB CIB TMB SMB SPB SNB SHB RDB CHB RPB RNB vp_path
* ---- VREF: a charge branch and a quiet branch ----
* The charge branch (the paths' VREFC) is the pin's own net: it takes the top-plate charge kicks
* (up to Cs*u/2 = 0.2 pC a clock); 4 pF here and the 10 kOhm source outside give a time constant of
* 40 ns, short against the 5 us idle clock.
XDC0 VREF VSS cap_cmim w=36.5u l=36.5u
XDC1 VREF VSS cap_cmim w=36.5u l=36.5u
* VREFQ feeds only the four OTAs' non-inverting inputs (gates: no DC current): a 200 kOhm rhigh and
* 2 pF filter it (tau = 0.4 us), so that a kick on the charge branch reaches the OTA inputs smaller
* and dies away long before a sampling edge; how much of a path-to-path (z^-1) coupling is left has
* not been measured yet.
XRQ VREF VREFQ VSS rhigh w=0.5u l=72u b=0
XDQ0 VREFQ VSS cap_cmim w=36.5u l=36.5u
* ---- estimated wire loads of the top-level nets ----
CWVIN VIN VSS 20f
CWVOUT VOUT VSS 20f
CWVRQ VREFQ VSS 10f
CWVRC VREF VSS 20f
CWNB NB VSS 10f
CWPB PB VSS 10f
CWPDI PDI VSS 10f
CWCKS CKS VSS 5f
CWHOLD HOLD VSS 5f
* phase lines, clock generator to the switches of either path (about 80 um of Metal2 each)
CWRSTA RSTA VSS 10f
CWCIA CIA VSS 10f
CWTMA TMA VSS 10f
CWSMA SMA VSS 10f
CWSPA SPA VSS 10f
CWSNA SNA VSS 10f
CWSHA SHA VSS 10f
CWRDA RDA VSS 10f
CWCHA CHA VSS 10f
CWRPA RPA VSS 10f
CWRNA RNA VSS 10f
CWRSTB RSTB VSS 10f
CWCIB CIB VSS 10f
CWTMB TMB VSS 10f
CWSMB SMB VSS 10f
CWSPB SPB VSS 10f
CWSNB SNB VSS 10f
CWSHB SHB VSS 10f
CWRDB RDB VSS 10f
CWCHB CHB VSS 10f
CWRPB RPB VSS 10f
CWRNB RNB VSS 10f
.ends veepath_core
