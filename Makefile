# NESTAR: main job at typical, tests, and the longer sweeps

SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/nestar.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: typical test unit layout layout_plot signoff pending flow logic_netlist device slopes crossings plots clean \
	datasheet_table curves model_fit

# MAIN JOB
typical:
	$(SIGNOFF) sim signoff/nestar.toml function --corner tt

# EVERYTHING CI RUNS
test: unit pending layout flow signoff

# Tests of the measurement, fitting, flow-report and datasheet scripts
unit:
	tclsh tests/figures_test.tcl
	tclsh tests/curves_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/flow_test.tcl
	tclsh tests/datasheet_test.tcl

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

# Parameter sets of the model, one a corner, fitted by the model bench and written to
# model/nestar_fit.svh. Run after every change of the circuit; the model row fails until
# the file is written again.
MODEL_CORNERS := tt slow_cold fast_hot fs_cold sf_hot
model_fit:
	@status=0; for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/nestar.toml model --corner $$corner --out build/signoff/nestar.model_fit.$$corner \
			> build/model_fit.$$corner.log 2>&1 || status=1; \
		grep "^model " build/model_fit.$$corner.log; \
	done; test $$status -eq 0 || echo "the model bench missed its row at a corner; the sets are written all the same"; \
	tclsh bench/model.tcl collect model/nestar_fit.svh \
		$(foreach corner,$(MODEL_CORNERS),build/signoff/nestar.model_fit.$(corner)/spec/model/$(corner))

# DATASHEET
# Electrical table of doc/datasheet.md from one whole signoff run, named by RUN, for
# example make datasheet_table RUN="CI run of commit 748d11a"
DATASHEET_SPEC ?= build/signoff/nestar/spec
datasheet_table:
	@test -n "$(RUN)" || { echo "name the run: make datasheet_table RUN=\"CI run of commit ...\""; exit 1; }
	tclsh doc/datasheet_table.tcl -run "$(RUN)" -spec $(DATASHEET_SPEC) -into doc/datasheet.md

# Datasheet curves and the tester's sequence at every corner, each curve at one corner
# at a time (make -j2 curves runs two side by side). Figures go to
# build/curves/CURVE.CORNER.txt, plot data to .dat beside them, plots to doc/plots.
# A supply curve's data are: supply, VREF (mV), drift over the last 0.5 ms (uV), and
# VREF less its value at 1.4 V (mV).
# tester27 is the tester's sequence at each corner's process at 1.8 V and 27 C, where
# the production tester reads the die. Each curve has its own out folder, since
# signoff sim empties it first.
CURVE_CORNERS := tt slow_cold fast_hot fs_cold sf_hot
CURVES := supply_sweep psrr_sweep tester tester27
curve_bench_tester27 := tester
# The rejection is read at the bottom of the supply range, as the specification's row is.
curve_at_psrr_sweep := --at vdd=1.4
curve_folder_psrr_sweep := _vdd_1.4
curve_at_tester27 := --at vdd=1.8 --at temp=27
curve_folder_tester27 := _temp_27.0_vdd_1.8
curves: $(addprefix curves-,$(CURVES))
	gnuplot doc/plots/curves.gp

curves-%:
	@mkdir -p build/curves; bench=$(or $(curve_bench_$*),$*); status=0; \
	for corner in $(CURVE_CORNERS); do \
		$(SIGNOFF) sim signoff/nestar.toml $$bench --corner $$corner $(curve_at_$*) \
			--out build/signoff/nestar.curve.$* > build/curves/$*.$$corner.log 2>&1 || status=1; \
		tclsh bench/figures.tcl $$bench build/signoff/nestar.curve.$*/spec/$$bench/$${corner}$(curve_folder_$*) \
			> build/curves/$*.$$corner.txt 2>&1 || { status=1; echo "$* at $$corner: no figures"; }; \
		awk '/^(supply|frequency) /{x=$$2} /^vref_mv =/{y=$$3; if (first == "") first = y} \
			/^drift_uv =/{print x, y, $$3, y - first} /^psrr_db =/{print x, $$3}' \
			build/curves/$*.$$corner.txt > build/curves/$*.$$corner.dat; \
		grep -H "dead\|still moves" build/curves/$*.$$corner.txt; \
	done; exit $$status

clean:
	rm -rf build
