tone: whole Veepath macro on transistors, a 1 mV tone at 50 kHz on VIN for 201 clocks
* measure.py tone reads the VOUT samples of the tone's clocks 120 to 199 less the fs/4 line of
* clocks 0 to 15, read before the tone starts: the line of the P/N offsets sits at the tone's own
* frequency.
.include $ROOT/netlist/veepath.spice
.include $ROOT/benches/vp_seq_cosim.spice
.param freq=50k
.include $ROOT/benches/tone.inc
