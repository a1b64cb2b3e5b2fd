# Veepath: builds and checks. 'make help' lists the targets.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
PYTHON ?= python3

# ---- the wake-up sequencer (rtl/vp_seq.sv) ----
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_BUILD := build/seq
# Yosys's abc hangs on a long TMPDIR.
export TMPDIR := /tmp

.PHONY: help seq seq-check seq-bench seq-reset seq-cosim flow flow-check clean-seq clean-flow
help:
	@echo "make seq          synthesise rtl/vp_seq.sv onto sg13g2_stdcell (build/seq/vp_seq.v, build/seq/vp_seq.spice)"
	@echo "make seq-check    the sequencer's self-checking RTL bench (failures = N) and its netlist reset test in Icarus (unknown_outputs = N)"
	@echo "make seq-bench    the self-checking RTL bench alone (Verilator)"
	@echo "make seq-reset    the netlist reset test alone (Icarus, kit cell Verilog)"
	@echo "make seq-cosim    the netlist for ngspice's d_cosim (Icarus) in build/seq/cosim/; part of make seq"
	@echo "make flow         the stock OpenROAD flow (ORFS, ihp-sg13g2) on vp_seq, in build/flow/"
	@echo "make flow-check   the flow (or its last run of the same sources): route_violations, setup_slack_ns, hold_slack_ns"
	@echo "make clean-seq    remove build/seq;  make clean-flow  remove build/flow"
	@echo "make layout       draw the path (layout/vp_path.py) into build/layout/vp_path.gds"
	@echo "make test         the tests of the project's own code (pytest: model/)"
	@echo "make whole BENCH=image CORNER=tt [SAMPLES=20]   a bench of benches/whole.toml (not in CI)"
	@echo "make tolerance-study   mismatch and wakeup benches under the configuration's options and the decks' schedule, tt and ss_cold"

# Synthesis onto sg13g2_stdcell; the SPICE subcircuit is written from Yosys's JSON in the kit cells'
# port order (rtl/json2spice.py).
seq: $(SEQ_BUILD)/vp_seq.spice seq-cosim

$(SEQ_BUILD)/vp_seq.v $(SEQ_BUILD)/vp_seq.json: rtl/vp_seq.sv Makefile
	@mkdir -p $(SEQ_BUILD)
	@test -f $(SEQ_LIB) || { echo "seq: no Liberty at $(SEQ_LIB) (is PDK_ROOT set?)"; exit 1; }
	yosys -q -l $(SEQ_BUILD)/yosys.log -p "read_liberty -lib $(SEQ_LIB); read_slang rtl/vp_seq.sv; \
	  synth -top vp_seq -flatten; \
	  dfflibmap -liberty $(SEQ_LIB); opt; \
	  abc -liberty $(SEQ_LIB); opt_merge -share_all; opt_clean -purge; check -assert; \
	  tee -o $(SEQ_BUILD)/stat.txt stat -liberty $(SEQ_LIB); \
	  write_verilog -noattr $(SEQ_BUILD)/vp_seq.v; write_json $(SEQ_BUILD)/vp_seq.json"
	@if grep -qE 'sg13g2_(buf|tie)' $(SEQ_BUILD)/vp_seq.v; then echo "seq: a buffer or tie cell in the netlist"; exit 1; fi

$(SEQ_BUILD)/vp_seq.spice: $(SEQ_BUILD)/vp_seq.json rtl/json2spice.py
	$(PYTHON) rtl/json2spice.py $< vp_seq $(STDCELL)/spice/sg13g2_stdcell.spice $@ VDDD VSS CLK PDI HOLD READY
	@grep -E '^ +[0-9]+ +[0-9.]+ +(cells|sg13g2)' $(SEQ_BUILD)/stat.txt || true

# (a) RTL against the bench's reference model (Verilator), (b) the netlist's reset test (Icarus).
# Both are built before either runs, and each prints its figure only when its simulation ran to the
# end, so a check that can't run stops make with no figure.
SEQ_BENCH := $(SEQ_BUILD)/vl/tb_seq
SEQ_RESET := $(SEQ_BUILD)/tb_reset.vvp

seq-check: $(SEQ_BUILD)/vp_seq.spice $(SEQ_BENCH) $(SEQ_RESET)
	@$(MAKE) -s seq-bench seq-reset

seq-bench: $(SEQ_BENCH)
	$(SEQ_BENCH) +verilator+rand+reset+2 +verilator+seed+7 > $(SEQ_BUILD)/bench.log
	@grep -qE '^failures = [0-9]+$$' $(SEQ_BUILD)/bench.log || { echo "seq-bench: the bench did not finish"; exit 1; }
	@grep -v '^- ' $(SEQ_BUILD)/bench.log

$(SEQ_BENCH): rtl/vp_seq.sv tests/seq/tb_seq.sv
	@mkdir -p $(SEQ_BUILD)
	verilator --lint-only -Wall rtl/vp_seq.sv > /dev/null
	verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY --x-assign unique --x-initial unique \
	  --top-module tb_seq -Mdir $(SEQ_BUILD)/vl -o tb_seq -j 2 rtl/vp_seq.sv tests/seq/tb_seq.sv \
	  > $(SEQ_BUILD)/vl.log 2>&1 || { tail -n 30 $(SEQ_BUILD)/vl.log; exit 1; }

seq-reset: $(SEQ_RESET)
	vvp -n $(SEQ_RESET) > $(SEQ_BUILD)/reset.log
	@grep -qE '^unknown_outputs = [0-9]+$$' $(SEQ_BUILD)/reset.log || { echo "seq-reset: the test did not finish"; exit 1; }
	@grep -v 'finish called' $(SEQ_BUILD)/reset.log

# Icarus ignores the cells' specify blocks (it says 'sorry' for each ifnone; those lines are dropped).
$(SEQ_RESET): $(SEQ_BUILD)/vp_seq.v tests/seq/tb_reset.sv
	iverilog -g2012 -o $@ -s tb_reset tests/seq/tb_reset.sv $(SEQ_BUILD)/vp_seq.v \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2> $(SEQ_BUILD)/iverilog.log \
	  || { grep -v "sorry: ifnone" $(SEQ_BUILD)/iverilog.log; exit 1; }

# The synthesised netlist as the whole-circuit benches co-simulate it (benches/vp_seq_cosim.spice).
SEQ_COSIM := $(SEQ_BUILD)/cosim/vp_seq_cosim.vvp

seq-cosim: $(SEQ_COSIM)

$(SEQ_COSIM): benches/vp_seq_cosim.sv $(SEQ_BUILD)/vp_seq.v
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s vp_seq_cosim benches/vp_seq_cosim.sv $(SEQ_BUILD)/vp_seq.v \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2> $(@D)/iverilog.log \
	  || { grep -v "sorry: ifnone" $(@D)/iverilog.log; exit 1; }

# ---- the stock flow on vp_seq (flow/run.sh) ----
flow:
	flow/run.sh

flow-check:
	flow/run.sh --reuse
	$(PYTHON) flow/figures.py build/flow

clean-seq:
	rm -rf $(SEQ_BUILD)
clean-flow:
	rm -rf build/flow

# ---- the drawn path (layout/vp_path.py) ----
.PHONY: layout
layout: build/layout/vp_path.gds

build/layout/vp_path.gds: layout/vp_path.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vp_path.py

# ---- tests of the project's own code (the README's test command) ----
.PHONY: test
test:
	$(PYTHON) -m pytest -q tests

# ---- whole-circuit benches that CI does not run (README, "Simulation time") ----
BENCH ?= image
# the image bench's rows are over mismatch seeds: SAMPLES=20
SAMPLES ?= 0
CORNER ?= tt
.PHONY: whole
whole: seq
	signoff sim benches/whole.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/whole-$(BENCH)-$(CORNER)

# ---- tolerance study (README, "Simulation time") ----
# The mismatch deck (64 clocks after READY, no mismatch drawn) and the wakeup bench at tt and
# ss_cold, each run under the configuration's options throughout (loose = 0) and under the decks'
# schedule (loose = 1); model/tolerance.py compares the two arms, and fails where their time
# points show the same options.
TOL_CORNERS ?= tt ss_cold
.PHONY: tolerance-study
tolerance-study: seq layout
	for c in $(TOL_CORNERS); do \
	  signoff sim signoff/veepath.toml mismatch --corner $$c --samples 0 --at loose=0,1 --out build/tol/$$c > build/tol-$$c.log 2>&1 & \
	done; wait
	# the wakeup bench runs four transients an arm, so one corner at a time
	for c in $(TOL_CORNERS); do \
	  signoff sim signoff/veepath.toml wakeup --corner $$c --at loose=0,1 --out build/tol/wakeup-$$c > build/tol-wakeup-$$c.log 2>&1; \
	done
	status=0; for c in $(TOL_CORNERS); do \
	  r=build/tol/$$c/spec/mismatch/$${c}_loose; w=build/tol/wakeup-$$c/spec/wakeup/$${c}_loose; \
	  $(PYTHON) model/tolerance.py record --label "$$c " --tight $${r}_0.0 --loose $${r}_1.0 || status=1; \
	  $(PYTHON) model/tolerance.py wakeup --label "$$c " --tight $${w}_0.0 --loose $${w}_1.0 || status=1; \
	done; exit $$status
