# ----------------------------------------------------------------------------
# Makefile : Moiret build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt
MAGIC   ?= magic
PDK     := $(or $(PDK_ROOT),/opt/pdk)

.PHONY: all test pytest signoff stimulus layout pattern read sense rsnm trim leakage delayline clean

all: stimulus

# ----------------------------------------------------------------------------
# Generated bench inputs
# ----------------------------------------------------------------------------

stimulus: benches/pattern_stimulus.sp benches/pattern_ic.sp

benches/pattern_stimulus.sp: moiret/pattern.py
	$(PYTHON) -m moiret.pattern stimulus > $@

benches/pattern_ic.sp: moiret/pattern.py
	$(PYTHON) -m moiret.pattern ic > $@

# ----------------------------------------------------------------------------
# Drawn column
# ----------------------------------------------------------------------------

# Magic leaves a failed script with exit status 0, so the GDS is checked.
layout:
	rm -f build/layout/moiret_column.gds
	PDK_ROOT=$(PDK) $(MAGIC) -dnull -noconsole -rcfile $(PDK)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/moiret_column.tcl < /dev/null
	test -s build/layout/moiret_column.gds

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stimulus layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Single benches while designing
# ----------------------------------------------------------------------------

pattern read sense rsnm trim leakage delayline: stimulus layout
	$(SIGNOFF) sim signoff/moiret.toml $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

.PHONY: crossings

# Runs for one to two hours, two simulations at a time, and writes doc/crossings.rst.
crossings: stimulus layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m moiret.crossings

clean:
	rm -rf build
