# ------------------------------------------------------------------------------
# Makefile  simulation, tests and sign-off of fusrail
# ------------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?= 27
RANGE  ?= hi

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim crossings test layout pex model clean

# ==============================================================================
# Design
# ==============================================================================

sim:
	tclsh scripts/sim.tcl $(CORNER) $(TEMP) $(RANGE)

# Crossings and RANGE changes, outside CI; rewrites doc/crossings.rst
crossings:
	tclsh scripts/crossings.tcl

layout pex model:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

# ==============================================================================
# Verification
# ==============================================================================

test:
	tclsh tests/measure_test.tcl
	tclsh tests/tian_test.tcl
	tclsh tests/crossings_test.tcl
	tclsh tests/sim_test.tcl
	tclsh tests/dead_test.tcl
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
