# NESTAR: main job at typical, tests, and the longer sweeps

SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/nestar.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: typical test unit flow_test layout layout_plot signoff pending flow logic_netlist device slopes crossings plots clean

# MAIN JOB
typical:
	$(SIGNOFF) sim signoff/nestar.toml function --corner tt

# EVERYTHING CI RUNS
test: unit flow_test pending layout flow signoff

unit:
	tclsh tests/figures_test.tcl
	tclsh tests/model_test.tcl

flow_test:
	tclsh tests/flow_test.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Drawn reference, written to build/layout by the kit's device generators in Magic
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/nestar_ref.tcl < /dev/null > magic.log 2>&1
	@grep "^nestar_ref:" build/layout/magic.log
	@test -s build/layout/nestar_ref.gds || { tail -20 build/layout/magic.log; exit 1; }

# Each configuration's verdict is its last line; this target's last line is the last verdict.
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Test decoder through the stock OpenROAD flow in build/flow, with its slack and violations,
# and its SPICE netlist in build/logic, which signoff compares with the committed cell.
# Needs openroad, yosys and the flow in FLOW_HOME.
flow:
	tclsh flow/run.tcl

# The flow's SPICE netlist of the decoder, committed as the cell that decks simulate
logic_netlist: flow
	cp build/logic/nestar_logic.spice cells/nestar_logic.spice

# DESIGN AIDS, NOT RUN BY CI
# One-device parameters (n, VT0, ISQ, m, ISE) for the core equations at typical
device:
	$(SIGNOFF) sim signoff/nestar.toml device --corner tt

# Slopes of the parts of VREF and the lvt window at 1.8 V, every corner, schematic
slopes:
	@mkdir -p build/slopes; status=0; for corner in tt slow_cold fast_hot fs_cold sf_hot; do \
		$(SIGNOFF) sim signoff/nestar.toml slopes --corner $$corner --at vdd=1.8 --schematic > /dev/null; \
		tclsh bench/figures.tcl slopes build/signoff/nestar.sim.slopes/spec/slopes/$${corner}_vdd_1.8 \
			> build/slopes/$$corner.txt 2>&1 || status=1; \
	done; cd build/slopes && paste tt.txt slow_cold.txt fast_hot.txt fs_cold.txt sf_hot.txt; exit $$status

# Shortest bench of each block at the crossings of signoff/crossings/crossings.toml,
# every result recorded in build/crossings and summarised in doc/crossings.md. The
# benches may run side by side (make -j5 crossings); the corners of one bench run in turn.
CROSSINGS := ss_hot ff_cold sf_cold fs_hot ss_cold_low_c ff_hot_high_c
CROSSING_BENCHES := startup function testmode buffer_loop open_pins
crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%:
	@mkdir -p build/crossings; for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim signoff/crossings/crossings.toml $* --corner $$corner \
			> build/crossings/$*.$$corner.txt 2>&1; \
		grep -h "^row" build/crossings/$*.$$corner.txt || echo "$* at $$corner: no rows printed"; \
	done

# README plots from the last signoff run; needs gnuplot
plots:
	gnuplot doc/plots/plots.gp

# Picture of the drawn reference for the README; needs the klayout Python module
layout_plot: layout
	$(PYTHON_EXE) doc/plots/layout.py build/layout/nestar_ref.gds doc/plots/nestar_ref_layout.png

clean:
	rm -rf build
