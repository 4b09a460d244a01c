# pll4g
PYTHON := /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lock test unit signoff plots clean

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

plots:
	tclsh scripts/plots.tcl

clean:
	rm -rf build
