# pasnwell

SIGNOFF ?= signoff
CONFIG := signoff/pasnwell.toml
CASES := signoff/pasnwell_cases.toml
CORNER ?= tt

.PHONY: all netlists slice check test signoff sweep clean

all: slice

# Regenerate the regular levels and the generated benches
netlists:
	tclsh scripts/gen_netlists.tcl
	tclsh scripts/gen_benches.tcl
	tclsh scripts/gen_sequences.tcl

# Run the whole circuit through its pattern at one corner
slice: netlists
	$(SIGNOFF) sim $(CONFIG) slice --corner $(CORNER)

# Run one bench at one corner, for example: make bench BENCH=margins CORNER=fs_cold
bench: netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the project's own tests
test:
	tclsh tests/run.tcl

# Run every sign-off configuration whole
signoff: netlists
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CASES)

# What CI runs: sign-off first, then the project's own tests, whose summary ends the output
check: netlists
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CASES)
	tclsh tests/run.tcl

clean:
	rm -rf build spec
