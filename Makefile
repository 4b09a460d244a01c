# pll4g
PYTHON := /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lock test unit signoff plots crossings step-bound clean

all: lock

# the whole transistor loop at typical
lock:
	signoff sim signoff/pll.toml lock --corner tt

test: unit signoff

unit:
	tclsh tests/all.tcl
	$(PYTHON) tests/test_budget.py

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# tuning table from the osc_tune bench, and the tt lock run that make leaves
plots:
	tclsh scripts/tuning.tcl tt build/tuning_tt.txt
	tclsh scripts/plots.tcl tuning build/tuning_tt.txt doc/tuning_tt.png
	tclsh scripts/plots.tcl lock build/signoff/pll.sim.lock/spec/lock/tt/lock.txt 1.8 doc/lock_tt.png

# each block's shortest bench at the crossings of the ranges, outside CI (build/crossings)
crossings:
	tclsh scripts/crossings.tcl

# the osc bench at 50 and 200 steps a cycle (build/step_bound)
step-bound:
	tclsh scripts/step_bound.tcl

clean:
	rm -rf build
