# NESTAR: main job at typical, tests, and the longer sweeps

SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/nestar.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: typical test unit signoff pending device plots clean

# MAIN JOB
typical:
	$(SIGNOFF) sim signoff/nestar.toml function --corner tt

# EVERYTHING CI RUNS
test: unit pending signoff

unit:
	tclsh tests/figures_test.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Each configuration's verdict is its last line; this target's last line is the last verdict.
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# DESIGN AIDS, NOT RUN BY CI
# One-device parameters (n, VT0, ISQ, m, ISE) for the core equations at typical
device:
	$(SIGNOFF) sim signoff/nestar.toml device --corner tt

# README plots from the last signoff run; needs gnuplot
plots:
	gnuplot doc/plots/plots.gp

clean:
	rm -rf build
