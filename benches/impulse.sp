impulse: whole Veepath macro on transistors, woken from power-down, a pulse on VIN over two edges
* One transient a sample; measure.py states reads each path's differential state at the end of
* its active clocks (radius_a, radius_b, pole_radius, peak gains) and fc_hz from VOUT's samples.
* idd_ua is VDDA alone: the sequencer is co-simulated, and its clock CKS is stopped after READY.
.include $ROOT/netlist/veepath.spice
.include $ROOT/benches/vp_seq_cosim.spice
.param nclk=207
.include $ROOT/benches/impulse.inc
