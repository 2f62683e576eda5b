# pasnwell

SIGNOFF ?= signoff
CONFIG := signoff/pasnwell.toml
CASES := signoff/pasnwell_cases.toml
TILE := signoff/array_tile.toml
ROW_END := signoff/row_end.toml
ARRAY := signoff/array.toml
CORNER ?= tt

.PHONY: all netlists layout tile picture curves plots results slice bist flow check test signoff sweep clean

all: slice

# Regenerate the regular levels and the generated benches
netlists:
	tclsh scripts/gen_netlists.tcl
	tclsh scripts/gen_benches.tcl
	tclsh scripts/gen_sequences.tcl

# Draw the array tile, the row end and the array into build/layout, in that order
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	$(MAKE) tile
	cd build/layout && $(MAGIC) ../../scripts/layout_row_end.tcl </dev/null
	test -s build/layout/row_end.gds || { echo "layout: no GDS was written for row_end"; exit 1; }
	cd build/layout && $(MAGIC) ../../scripts/layout_array.tcl </dev/null
	test -s build/layout/array.gds || { echo "layout: no GDS was written for array"; exit 1; }

# Draw the array tile alone, over an earlier tile in build/layout
tile:
	mkdir -p build/layout
	rm -f build/layout/array_tile.gds
	cd build/layout && $(MAGIC) ../../scripts/layout_tile.tcl </dev/null
	test -s build/layout/array_tile.gds || { echo "layout: no GDS was written for array_tile"; exit 1; }

# Redraw doc/array.png and the close-up doc/array_tile.png from their GDS, naming the run on each, for example:
# make picture RUN="make layout at commit 1234567"
picture: layout
	@test -n "$(RUN)" || { echo "picture: name the run that drew the layout with RUN=..."; exit 1; }
	$(PYTHON_EXE) scripts/plot_layout.py array "$(RUN)"
	$(PYTHON_EXE) scripts/plot_layout.py array_tile "$(RUN)"

# Rerun the sweeps behind the datasheet's curves, then redraw them (about 30 minutes on three cores)
curves: netlists layout
	tclsh scripts/curves.tcl sweep
	tclsh scripts/curves.tcl plot

# Redraw the datasheet's curves from the sweeps in build/curves
plots:
	tclsh scripts/curves.tcl plot

# Write the datasheet's table of every row at every corner from the last signoff run, for example:
# make results RUN="the CI run of commit 1234567"
results:
	@test -n "$(RUN)" || { echo "results: name the run that made build/signoff with RUN=..."; exit 1; }
	tclsh scripts/datasheet.tcl build/signoff "$(RUN)"

# Run the whole circuit through its pattern at one corner
slice: netlists layout
	@echo "slice: simulating the whole circuit through its 11-cycle pattern at $(CORNER), VDD 0.9 and 1.1 V"
	@echo "slice: the two runs take about 6 minutes side by side, and signoff prints nothing until they end"
	$(SIGNOFF) sim $(CONFIG) slice --corner $(CORNER) --out build/slice
	@tclsh scripts/summary.tcl build/slice/spec/slice

# Run one bench at one corner, for example: make bench BENCH=margins CORNER=fs_cold
bench: netlists layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the self-test controller's logic bench and reset test in Icarus, into build/bist
bist:
	tclsh scripts/bist.tcl

# Take the self-test controller through the stock flow in build/flow
flow:
	tclsh scripts/flow.tcl

# Run the project's own tests
test:
	tclsh tests/run.tcl

# Run every sign-off configuration whole
signoff: netlists layout
	$(SIGNOFF) run $(TILE)
	$(SIGNOFF) run $(ROW_END)
	$(SIGNOFF) run $(ARRAY)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CASES)

# What CI runs: sign-off first, then the table of simulation time, then the project's own tests,
# whose summary ends the output. The configurations run one after another, because a slice run
# takes about 2.3 GB and two configurations side by side ran the machine out of memory.
TIMED := /usr/bin/time -f "check: %e s wall, %U s user and %S s system for %C"
check: netlists layout
	$(TIMED) $(SIGNOFF) run $(TILE)
	$(TIMED) $(SIGNOFF) run $(ROW_END)
	$(TIMED) $(SIGNOFF) run $(ARRAY)
	$(TIMED) $(SIGNOFF) run $(CONFIG)
	$(TIMED) $(SIGNOFF) run $(CASES)
	tclsh scripts/cpu_table.tcl build/signoff
	tclsh tests/run.tcl

clean:
	rm -rf build spec
