tone45: whole Veepath macro on transistors, a 1 mV tone at 45 kHz on VIN for 201 clocks
* measure.py tone reads the 45 kHz gain and the image at 55 kHz over the tone's clocks 120 to 199:
* a shared sign line for both paths would turn 45 kHz into 55 kHz (review R2).
.include $ROOT/netlist/veepath.spice
.include $ROOT/benches/vp_seq_cosim.spice
.param freq=45k
.include $ROOT/benches/tone.inc
