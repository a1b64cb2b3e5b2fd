# ORFS design configuration of the wake-up sequencer vp_seq on ihp-sg13g2 (run by flow/run.sh).
VP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = vp_seq
export DESIGN_NICKNAME = vp_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(VP_ROOT)/rtl/vp_seq.sv
export SDC_FILE           = $(VP_ROOT)/flow/vp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty both time and repair the block (the platform's slow 1.08 V 125 C and
# fast 1.32 V -40 C views); the SDC derates both by 5 %.
export CORNERS = slow fast

# 13 cells need a few hundred um2, but the platform's power ring wants a core of 100 um or more,
# 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Tracks on the cells' grid (0.48 um across, 0.42 um up) and a lighter layer adjustment.
export MAKE_TRACKS   = $(VP_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(VP_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# HOLD and READY leave straight from their flops, as in the netlist that the transistor runs use:
# no port buffers, and no flop without Q_N, so that HOLD (set by PDI) is a Q_N pin, not an inverter.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
