# ==============================================================================
# Makefile                 kusadaptldo simulation and checks
# ==============================================================================

CONFIG ?= signoff/kusadaptldo.toml
BENCH  ?= function
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

# setup.sh leaves a venv in .venv only when PYTHON_EXE lacks KLayout's module
PYTHON ?= $(or $(wildcard .venv/bin/python),$(PYTHON_EXE),python3)
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all sim check test signoff layout picture model logic flow records review crossings mismatch noise yield trim datasheet plots clean

# whole circuit at the typical corner
all: layout
	tclsh tcl/typical.tcl $(CONFIG)

# one bench at one corner
sim:
	tclsh tcl/sim.tcl $(CONFIG) $(BENCH) $(CORNER)

# drawn core, written to build/gds/ldo_core.gds
layout:
	mkdir -p build/gds
	$(MAGIC) layout/ldo_core.tcl </dev/null
	$(PYTHON) layout/resistor_layers.py build/gds/ldo_core.gds

# layout picture for the documents
picture: layout
	$(PYTHON) layout/picture.py build/gds/ldo_core.gds doc/ldo_core_layout.png

# Verilog-A model, written to build/kusadaptldo.osdi
model:
	mkdir -p build
	openvaf model/kusadaptldo.va -o build/kusadaptldo.osdi

# trim logic testbenches in Icarus, written to build/logic/
logic:
	tclsh tcl/logic_bench.tcl function
	tclsh tcl/logic_bench.tcl reset

# trim logic through the stock OpenROAD flow into build/flow/, then its netlist to spice/ldo_trim.spice
flow:
	tclsh tcl/flow.tcl
	tclsh tcl/logic_spice.tcl

# long load profiles on the model fitted at each corner, written to runs/load_profile.txt
records: layout
	tclsh tcl/records.tcl

# measurement tests, then every configuration's sign-off
check: layout
	tclsh tcl/check.tcl

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run $(CONFIG)

# design-review runs, written to runs/review.txt
review: layout
	tclsh tcl/review.tcl

# block benches, supply and load steps at the corner crossings, written to runs/crossings.txt
crossings: layout
	tclsh tcl/crossings.tcl

# mismatch samples at each row's worst case, written to runs/mismatch.txt
mismatch: layout
	tclsh tcl/mismatch.tcl

# output noise at each corner and load, written to runs/noise.txt
noise: layout
	tclsh tcl/noise.tcl

# rest bench over 200 mismatch samples at each corner's worst case, written to runs/yield.txt
yield: layout
	tclsh tcl/yield.tcl

# VOUT against trim code at each corner, and trimmed samples moved, written to runs/trim.txt
trim: layout
	tclsh tcl/trim_record.tcl

# datasheet tables from signoff run on every configuration, written into doc/datasheet.md and README.md
datasheet: layout
	tclsh tcl/datasheet.tcl

# datasheet plots from simulations of the whole circuit, written to doc/plots/
plots: layout
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	tclsh tcl/plots.tcl

clean:
	rm -rf build
