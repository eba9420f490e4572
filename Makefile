# ----------------------------------------------------------------------------
# Makefile : Moiret build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt

.PHONY: all test pytest signoff stimulus pattern read sense rsnm trim leakage delayline clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stimulus
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Single benches while designing
# ----------------------------------------------------------------------------

pattern read sense rsnm trim leakage delayline: stimulus
	$(SIGNOFF) sim signoff/moiret.toml $@ --corner $(CORNER)

clean:
	rm -rf build
