# ------------------------------------------------------------------------------
# Makefile  simulation, tests and sign-off of fusrail
# ------------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?= 27
RANGE  ?= hi

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim crossings modes plots test layout layout-png pex model model-test datasheet clean

# ==============================================================================
# Design
# ==============================================================================

sim:
	tclsh scripts/sim.tcl $(CORNER) $(TEMP) $(RANGE)

# Magic writes every generated cell beside the GDS, so the folder starts empty.
layout:
	rm -rf build/gds
	mkdir -p build
	$(MAGIC) layout/fusrail_core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s build/gds/fusrail_core.gds || { tail -20 build/layout.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

pex: layout
	signoff extract signoff/fusrail_core.toml fusrail_core

# Crossings and RANGE changes, outside CI; rewrites doc/crossings.rst
crossings: layout
	tclsh scripts/crossings.tcl

# Load, input and ramp changes, outside CI; rewrites doc/modes.rst
modes: layout
	tclsh scripts/modes.tcl

# Datasheet plots in doc/plots, outside CI
plots: layout-png
	$(MAKE) --no-print-directory model CORNER=tt TEMP=27 RANGE=hi
	command -v gnuplot > /dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh scripts/plots.tcl

# Electrical and model tables of doc/datasheet.rst, from the last
# signoff run signoff/fusrail.toml
datasheet:
	tclsh scripts/datasheet.tcl

# The script draws the core itself once the names are checked.
model:
	tclsh scripts/model.tcl $(CORNER) $(TEMP) $(RANGE)

# Testbench of the model in Icarus and Verilator, on a fresh fit at tt
model-test:
	$(MAKE) --no-print-directory model CORNER=tt TEMP=27 RANGE=hi
	@fit=$$(find build/model/tt_27_hi/spec/model -name fusrail_ldo_fit.svh | head -1); \
	test -n "$$fit" || { echo "make model-test: no fit file under build/model/tt_27_hi" >&2; exit 1; }; \
	echo "tclsh model/test.tcl $$(dirname $$fit)"; \
	tclsh model/test.tcl $$(dirname $$fit)

# ==============================================================================
# Verification
# ==============================================================================

test: layout
	tclsh tests/measure_test.tcl
	tclsh tests/tian_test.tcl
	tclsh tests/crossings_test.tcl
	tclsh tests/sim_test.tcl
	tclsh tests/fit_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/modes_test.tcl
	tclsh tests/datasheet_test.tcl
	tclsh tests/dead_test.tcl
	$(MAKE) --no-print-directory model-test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
