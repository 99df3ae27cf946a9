# ============================================================================
# Makefile                gandump build, benches and tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VERILOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG   := signoff/gandump.toml
RTL      := rtl/calibration.sv rtl/receiver_logic.sv
BENCH    ?= build/logic/bench
NETLIST  ?= build/logic/logic.spice

# Yosys's abc can hang with a long TMPDIR.
export TMPDIR := /tmp
export PDK_ROOT

PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic logic-bench noisy-logic search-noise flow layout unit test crossed mismatch startup-mismatch strongarm-noise ber-curve clean

# ----------------------------------------------------------------------------
# Main job: whole receiver at the typical corner
# ----------------------------------------------------------------------------

all: logic
	signoff sim $(CONFIG) prbs7 --corner tt

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic: build/logic/logic.spice

build/logic/receiver_logic.json build/logic/receiver_logic.v: $(RTL) scripts/synth_logic.tcl
	yosys -q -c scripts/synth_logic.tcl

build/logic/logic.spice: build/logic/receiver_logic.json scripts/logic_spice.tcl
	tclsh scripts/logic_spice.tcl $< $(CELLS) $@

# RTL and gate-level runs of the self-checking bench, then the reset test.
# The gate level is the SPICE netlist of the logic cell read back, so the
# bench runs what the analog benches simulate. Each log must end with its
# figure, so a run that stops early fails here.
logic-bench: $(NETLIST)
	@mkdir -p $(BENCH)
	@tclsh scripts/spice_verilog.tcl $(NETLIST) $(BENCH)/receiver_logic.v
	@iverilog -g2012 -o $(BENCH)/rtl.vvp $(RTL) tests/logic/logic_tb.sv
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o $(BENCH)/gate.vvp \
	    $(VERILOG)/primitives.v $(VERILOG)/sky130_fd_sc_hd.v $(BENCH)/receiver_logic.v tests/logic/logic_tb.sv
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o $(BENCH)/reset.vvp \
	    $(VERILOG)/primitives.v $(VERILOG)/sky130_fd_sc_hd.v $(BENCH)/receiver_logic.v tests/logic/reset_tb.sv
	@vvp -n $(BENCH)/rtl.vvp > $(BENCH)/rtl.log
	@vvp -n $(BENCH)/gate.vvp > $(BENCH)/gate.log
	@vvp -n $(BENCH)/reset.vvp > $(BENCH)/reset.log
	@grep -q '^failures = ' $(BENCH)/rtl.log
	@grep -q '^failures = ' $(BENCH)/gate.log
	@grep -q '^unknown_outputs = ' $(BENCH)/reset.log
	@grep -h '^FAIL\|^failures = \|^unknown_outputs = ' $(BENCH)/rtl.log $(BENCH)/gate.log $(BENCH)/reset.log

# RTL bench with window noise on the comparator's decisions
noisy-logic:
	@mkdir -p $(BENCH)
	@iverilog -g2012 -o $(BENCH)/noisy.vvp $(RTL) tests/logic/noisy_tb.sv

# ----------------------------------------------------------------------------
# Stock OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_DIR ?= build/flow

flow: $(NETLIST)
	tclsh scripts/flow.tcl $(FLOW_DIR) $(NETLIST)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: build/layout/frontend.gds doc/frontend_layout.png

build/layout/frontend.gds: layout/frontend.tcl $(wildcard circuits/*.spice)
	@mkdir -p build
	$(MAGIC) layout/frontend.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	@grep '^frontend: ' build/layout.log
	@test -s $@

doc/frontend_layout.png: build/layout/frontend.gds layout/frontend_png.py
	$(PYTHON_EXE) layout/frontend_png.py $< $@

# ----------------------------------------------------------------------------
# Tests: what CI runs
# ----------------------------------------------------------------------------

# The committed stimulus must be what its generator writes.
unit:
	tclsh tests/test_measure.tcl
	tclsh tests/test_noise.tcl
	tclsh tests/test_search_noise.tcl
	tclsh tests/test_flow.tcl
	python3 tests/test_model.py
	@mkdir -p build
	tclsh scripts/measure.tcl stimulus build/prbs7_stimulus.spice
	cmp build/prbs7_stimulus.spice tests/cases/prbs7_stimulus.spice

test: unit logic layout
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/frontend.toml

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

# block benches at the crossed corners of benches/crossed.toml
crossed:
	signoff sim benches/crossed.toml frontend comparator dac bias --out build/crossed

# whole receiver over five fixed-seed mismatch samples at tt
mismatch: logic
	signoff sim $(CONFIG) threshold prbs7 --corner tt --samples 5 --out build/mismatch

# bias start-up over 20 fixed-seed mismatch samples at every locked corner
STARTUP_CORNERS ?= tt ss_cold ss_hot ff_cold

startup-mismatch:
	@for corner in $(STARTUP_CORNERS); do \
	    signoff sim $(CONFIG) startup --corner $$corner --samples 20 --out build/startup_mismatch/$$corner || exit 1; \
	done

# calibrated threshold spread over a half step of balance points, in half
# steps (sigma 1.7 is the ss_hot window noise), outside CI
SEARCH_NOISE_DIR := build/search_noise

search-noise:
	@$(MAKE) -s noisy-logic BENCH=$(SEARCH_NOISE_DIR)
	tclsh scripts/search_noise.tcl $(SEARCH_NOISE_DIR)/noisy.vvp "1.7 1.0" 72.0 74.0 0.25 2000 1 \
	    > $(SEARCH_NOISE_DIR)/search_noise.txt
	@cat $(SEARCH_NOISE_DIR)/search_noise.txt

# ----------------------------------------------------------------------------
# StrongARM noise by seeded transient, outside CI
# ----------------------------------------------------------------------------

# The bench runs from a copy of the configuration under build, so that
# signoff run never picks it up; each corner takes about 25 minutes of CPU.
STRONGARM_CORNERS ?= tt ss_hot
STRONGARM_DIR     := build/strongarm

strongarm-noise:
	@mkdir -p $(STRONGARM_DIR)
	@cp $(CONFIG) $(STRONGARM_DIR)/strongarm.toml
	@printf '\n[[bench]]\nname    = "strongarm_noise"\ndeck    = "benches/strongarm_noise.sp"\ncell    = "comparator"\npost    = "tclsh scripts/noise.tcl flips $$SIGNOFF_DIR"\nminutes = 30\n' \
	    >> $(STRONGARM_DIR)/strongarm.toml
	@for corner in $(STRONGARM_CORNERS); do \
	    signoff sim $(STRONGARM_DIR)/strongarm.toml strongarm_noise --corner $$corner --out $(STRONGARM_DIR)/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Bit-error ratio against the '1' current, outside CI
# ----------------------------------------------------------------------------

# The model's block runs at each corner, then the '1' current at which its
# bit-error ratio first reaches 1e-9 and 1e-12, or the lowest ratio where it
# never does; about 7 minutes of CPU a corner.
BER_CORNERS ?= tt ss_cold ss_hot ff_cold
BER_DIR     := build/ber_curve

ber-curve:
	@mkdir -p $(BER_DIR)
	@cp $(CONFIG) $(BER_DIR)/curve.toml
	@printf '\n[[bench]]\nname    = "ber_curve"\ncommand = "python3 -m model.bench --curve"\ncell    = ["frontend", "comparator", "dac", "bias"]\nminutes = 15\n' \
	    >> $(BER_DIR)/curve.toml
	@rm -f $(BER_DIR)/ber_curve.txt
	@for corner in $(BER_CORNERS); do \
	    signoff sim -j 1 $(BER_DIR)/curve.toml ber_curve --corner $$corner --out $(BER_DIR)/$$corner || exit 1; \
	    grep '^one_na_at_\|^ber_floor' $(BER_DIR)/$$corner/spec/ber_curve/$$corner/command.log | sed "s/^/$$corner /" >> $(BER_DIR)/ber_curve.txt; \
	done
	@cat $(BER_DIR)/ber_curve.txt

clean:
	rm -rf build
