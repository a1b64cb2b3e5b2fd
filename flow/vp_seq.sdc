# Constraints of vp_seq: 200 kHz clock, PDI asynchronous, 5 % derate at both corners.
current_design vp_seq

set clk_period 5000
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# CLK and PDI arrive from the macro's receivers; 1 ns edges.
set_input_transition 1.0 [get_ports {CLK PDI}]

# PDI is asynchronous to CLK: its timing against CLK means nothing. Only s1 sees its release as
# data (s2 resolves s1's metastability); every other flop has its reset value at its D input when
# PDI falls, so a recovery miss there changes nothing.
set_input_delay 0 -clock clk [get_ports PDI]
set_false_path -from [get_ports PDI]

# HOLD goes to the clock generator and the divider, READY out of the macro: a fifth of the clock
# for the wire and the receiver, and an estimated 20 fF of load each.
set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports {HOLD READY}]
set_load 0.02 [get_ports {HOLD READY}]

# 5 % derate on cell and wire delays at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
