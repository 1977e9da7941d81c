# Jured build: controller for d_cosim, its gate-level netlist, device tables
PYTHON ?= python3
BUILD := build

.PHONY: all rtl netlist stimulus tables test signoff check detect budget clean

all: rtl netlist stimulus layout extracted

rtl: $(BUILD)/rtl/jured_ctrl $(BUILD)/rtl/jured_ctrl_settled

$(BUILD)/rtl/jured_ctrl: rtl/jured_ctrl.sv Makefile
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Benches that start from a settled operating point skip most of the wait for the biases, and
# decide each search bit on one frame.
$(BUILD)/rtl/jured_ctrl_settled: rtl/jured_ctrl.sv Makefile
	@mkdir -p $(dir $@)
	iverilog -g2012 -P jured_ctrl.SETTLE_FRAMES=4 -P jured_ctrl.VOTES=1 -o $@ $<

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
netlist: $(BUILD)/rtl/jured_ctrl_gl.spice

$(BUILD)/rtl/jured_ctrl_gl.spice: rtl/jured_ctrl.sv flow/synth.ys flow/gl_spice.py
	@mkdir -p $(dir $@)
	cp $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(BUILD)/rtl/
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -s flow/synth.ys
	$(PYTHON) flow/gl_spice.py $(BUILD)/rtl/jured_ctrl_gl.json $(HD)/spice/sky130_fd_sc_hd.spice --out $@

# Pulse peaks 10 ns into the windows of frames 93 (30 mVp) and 95 (20 mVp): frame n starts at
# 8 ns + n*56 ns and its window opens 16 ns later. benches/detect.sp reads the same frames.
# Each peak sits 2.5 ps off the 5 ps grid, so that no point of the PWL falls on a clock edge: a
# shared breakpoint there stopped the transient with a time step too small.
stimulus: $(BUILD)/stim/detect_pulses.spice

$(BUILD)/stim/detect_pulses.spice: benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py --pulse 0.030@5242.0025e-9 --pulse 0.020@5354.0025e-9 --out $@

tables:
	$(PYTHON) budget/sweep_tables.py --out tables

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole and side by side, each log printed in turn; the pending
# list is printed whatever the verdict
signoff: all
	@mkdir -p $(BUILD)/logs; status=0; pids=""; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > $(BUILD)/logs/signoff.$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; cat $(BUILD)/logs/signoff.$${entry#*:}.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: all test signoff budget

# runs the sqgain deck and the squarer's operating point at tt; sizes come from cells/jured_sq.spice
budget:
	$(PYTHON) budget/budget.py

detect: rtl stimulus extracted
	signoff sim signoff/jured.toml detect --corner tt --samples 0

# drawn squarer (the script takes a second, so it always runs) and its plan view for the docs
.PHONY: layout layout_png
layout:
	$(PYTHON) layout/jured_sq.py $(BUILD)/gds/jured_sq.gds

layout_png: layout
	$(PYTHON) layout/plot_layout.py $(BUILD)/gds/jured_sq.gds --cell jured_sq --out doc/jured_sq_layout.png

# Magic's extraction of the drawn squarer, with its parallel units merged for the system benches
.PHONY: extracted
extracted: layout
	signoff extract signoff/jured_sq.toml jured_sq
	$(PYTHON) layout/merge_units.py $(BUILD)/extracted/jured_sq.spice --out $(BUILD)/extracted/jured_sq_merged.spice

# Crossings outside CI: every block bench, then detect, at each crossing corner of
# sweeps/crossings.toml, one log a bench. Figures go to doc/design_notes.md by hand.
CROSSINGS := ss_low_rc ff_high_rc ff_low_supply
CROSSING_BENCHES := sqgain cmfb intcm integ cmp dac cdac sqoff startup detect
.PHONY: crossings
crossings: all
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || exit 1; \
	    head -1 $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done

clean:
	rm -rf $(BUILD)
