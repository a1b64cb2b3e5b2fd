mismatch: the impulse bench over 64 clocks after READY, one transient a seed
.include $ROOT/netlist/veepath.spice
.include $ROOT/benches/vp_seq_cosim.spice
.param nclk=64
.include $ROOT/benches/impulse.inc
