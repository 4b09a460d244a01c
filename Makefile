# pll4g
PYTHON := /usr/bin/python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lock lock-full pump-duty test unit signoff plots crossings step-bound agree agree-edges clean logic logic_unit layout kitcells layout-plots fingers-compare

all: lock

# settling run at typical: oscillator and dividers fitted to their benches, the rest on
# transistors; every loop bench simulates the drawn cells, so the layout comes first
lock: layout
	signoff sim signoff/pll.toml lock --corner tt

# the whole transistor loop locking at each corner, outside CI for its cost (about an hour a corner)
lock-full: layout
	for corner in tt ss ff; do signoff sim bench/long.toml lock_full --corner $$corner || exit 1; done

# the pump at large UP and DN duty, cold and hot at ss and ff; every case runs when one fails
pump-duty:
	@status=0; for corner in ss ff; do for temp in -40 125; do \
	  signoff sim signoff/pll.toml pump_duty --corner $$corner --at temp=$$temp || status=1; \
	done; done; exit $$status

# logic: Icarus cases of each module, and the bench around the loop model
logic_unit:
	tclsh bench/logic_unit.tcl

logic:
	signoff sim signoff/pll.toml logic --corner tt

test: unit signoff

# the bank and varactor drawn in Magic from the kit's generators, into build/layout;
# Magic exits 0 after a script error, so a missing GDS is what fails the target.
# Then Magic's extraction of each cell with its transistors' fingers merged, into
# build/merged, which the benches simulate. A layout that does not match its schematic
# gets no merged netlist and the target still succeeds, so that LVS can judge it.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := bank varactor

layout:
	@mkdir -p build/layout; for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout_$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -n 20 build/layout_$$cell.log; exit 1; }; \
	  echo "build/layout/$$cell.gds"; \
	done; \
	mkdir -p build/magic build/merged; for cell in $(LAYOUT_CELLS); do \
	  rm -f build/merged/$$cell.spice; \
	  if ! signoff extract signoff/bank.toml -D extracted= $$cell --to build/magic > build/extract_$$cell.log 2>&1; then \
	    echo "no merged netlist of $$cell: $$(grep -m 1 FAIL build/extract_$$cell.log)"; continue; \
	  fi; \
	  tclsh scripts/fingers.tcl build/magic/$$cell.spice build/merged/$$cell.spice || exit 1; \
	  echo "build/merged/$$cell.spice"; \
	done

# the kit cells of the detector and lock window, extracted from the kit's layout with
# junction areas and coupling capacitance into build/kitcells, for the lockwin bench
KIT_CELLS = $(sort $(shell grep -ho 'sky130_fd_sc_hd__[a-z0-9_]*' ip/pfd.spice ip/lockwin.spice))

kitcells:
	@mkdir -p build/kitcells; rm -f build/kitcells/*.spice; \
	CELLS="$(KIT_CELLS)" $(MAGIC) layout/kitcells.tcl < /dev/null > build/kitcells.log 2>&1; \
	for cell in $(KIT_CELLS); do \
	  test -s build/kitcells/$$cell.spice || { tail -n 20 build/kitcells.log; exit 1; }; \
	done; echo "build/kitcells: $(words $(KIT_CELLS)) cells"

# the bank's configuration signs off the built layout, and lockwin simulates the kit cells' extraction
signoff: layout kitcells

# The osc bench at tt (code 13, vctrl 0.85 V, AAC settled at 500 ns) on Magic's own netlist
# of the bank and varactor and on the merged one. Frequency and swing must agree within
# 0.1 %, which is what lets every bench simulate the merged netlist. Outside CI.
fingers-compare: layout
	@for netlist in magic merged; do \
	  started=$$(date +%s); \
	  signoff sim signoff/pll.toml osc --corner tt -D extracted=build/$$netlist --out build/fingers/$$netlist \
	    > build/fingers_$$netlist.log 2>&1 || { tail -n 20 build/fingers_$$netlist.log; exit 1; }; \
	  echo "$$netlist: $$(( $$(date +%s) - started )) s"; \
	done; \
	tclsh scripts/fingers.tcl compare build/fingers/magic/spec/osc/tt/run.log \
	  build/fingers/merged/spec/osc/tt/run.log 0.1 f_ghz vpk_v

# pictures of the drawn cells from their GDS
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do $$PYTHON_EXE scripts/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

unit:
	tclsh tests/all.tcl
	$(PYTHON) tests/test_budget.py

# The sum is the user and system CPU time of every finished child of this shell; times
# writes to a file because in a pipeline it would run in a subshell and read zero. Each
# bench's share is read from its runs' start and end files.
signoff:
	@started=$$(date +%s); status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	tclsh scripts/bench_minutes.tcl build/signoff || echo "bench minutes not read, see the line above"; \
	mkdir -p build; times > build/times.txt; \
	tail -n 1 build/times.txt | tr 'ms' '  ' | \
	  awk '{printf "sign-off CPU: %.1f core-minutes\n", $$1 + $$2/60 + $$3 + $$4/60}'; \
	echo "sign-off wall: $$(( ($$(date +%s) - started) / 60 )) minutes on $$(nproc) cores"; \
	exit $$status

# tuning table from a tt run of the vco bench at 27 C, and the tt settling run that make leaves
plots:
	tclsh scripts/tuning.tcl tt build/tuning_tt.txt
	tclsh scripts/plots.tcl tuning build/tuning_tt.txt doc/tuning_tt.png
	tclsh scripts/plots.tcl lock build/signoff/pll.sim.lock/spec/lock/tt/lock.txt 1.8 doc/lock_tt.png

# model against the whole transistor loop on a phase step (also part of `make signoff`)
agree: layout
	for corner in tt ss ff; do signoff sim signoff/pll.toml agree --corner $$corner || exit 1; done

# agree on the bands locking nearest each end of the vctrl window, outside CI for its cost
# (17-30 core-minutes a run); every run goes ahead when one fails
agree-edges: layout
	@status=0; for edge in low high; do for corner in tt ss ff; do \
	  signoff sim bench/long.toml agree_$$edge --corner $$corner || status=1; \
	done; done; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI (build/crossings)
crossings: layout
	tclsh scripts/crossings.tcl

# the osc bench at 50 and 200 steps a cycle (build/step_bound)
step-bound: layout
	tclsh scripts/step_bound.tcl

clean:
	rm -rf build
