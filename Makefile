# ==============================================================================
# Makefile                 kusadaptldo simulation and checks
# ==============================================================================

CONFIG ?= signoff/kusadaptldo.toml
BENCH  ?= function
CORNER ?= tt

.PHONY: all sim check test signoff review clean

# whole circuit at the typical corner
all:
	tclsh tcl/typical.tcl $(CONFIG)

# one bench at one corner
sim:
	tclsh tcl/sim.tcl $(CONFIG) $(BENCH) $(CORNER)

# measurement tests, then every configuration's sign-off
check:
	tclsh tcl/check.tcl

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

# design-review runs, written to runs/review.txt
review:
	tclsh tcl/review.tcl

clean:
	rm -rf build
