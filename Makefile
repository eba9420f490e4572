# ----------------------------------------------------------------------------
# Makefile : Moiret build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNER  ?= tt
MAGIC   ?= magic
PDK     := $(or $(PDK_ROOT),/opt/pdk)

# At most four runs at once: with eight, the CI run of fe79177 took about
# 174 run-minutes against 149 with four.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && echo 4 || echo $$n)

.PHONY: all test pytest signoff stimulus layout pattern read sense rsnm trim leakage delayline clean

# A generator that fails part way must not leave a stimulus file that looks
# up to date to the next make.
.DELETE_ON_ERROR:

all: stimulus

# ----------------------------------------------------------------------------
# Generated bench inputs
# ----------------------------------------------------------------------------

stimulus: benches/pattern_stimulus.sp benches/read_stimulus.sp benches/pattern_ic.sp

# The pattern bench takes its input times from the published setup times,
# and the read bench checks its launch against the published hold times.
benches/pattern_stimulus.sp: moiret/pattern.py doc/timing.csv
	$(PYTHON) -m moiret.pattern stimulus > $@

benches/read_stimulus.sp: moiret/pattern.py doc/timing.csv
	$(PYTHON) -m moiret.pattern controller > $@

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
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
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

# ----------------------------------------------------------------------------
# Interface timing and datasheet plots, outside CI
# ----------------------------------------------------------------------------

.PHONY: timing plots fused

# Each corner's setup and hold deck runs for about 30 minutes on one thread,
# so the whole record takes about 90 minutes with two simulations at a time
# and about 35 with TIMING_JOBS=5. Writes doc/timing.csv.
TIMING_JOBS ?= 2
timing: layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) benches/timing.py --jobs $(TIMING_JOBS)

# The trims at 1.8 V and 27 C and the fused-code reads on the slow, fast and
# skewed processes, four simulations at a time; writes doc/fused_code.rst.
fused: stimulus layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m moiret.crossings --only _2x --jobs 4 --doc doc/fused_code.rst

# Draws from the runs of the last make signoff; RUN names them in every title.
RUN ?= $(error give RUN, the name of the signoff run)
plots:
	$(PYTHON) doc/plots.py --label "$(RUN)" --trim build/signoff/moiret \
	  --read build/signoff/moiret/spec/values.csv --rsnm build/signoff/moiret \
	  --waves build/signoff/moiret/spec/read/tt/pattern.txt

# ----------------------------------------------------------------------------
# Model parameter files
# ----------------------------------------------------------------------------

.PHONY: model-params

# Copies the read bench's access.params of every corner from the last make
# signoff to model/moiret_<corner>.params, so that the model runs without a
# sign-off run. A corner missing from the run fails before any file is written.
MODEL_RUN ?= build/signoff/moiret/spec/read
model-params:
	$(PYTHON) -m moiret.model publish $(MODEL_RUN)

# ----------------------------------------------------------------------------
# Read energy by block, outside CI
# ----------------------------------------------------------------------------

.PHONY: energy

ENERGY_SIM := build/signoff/moiret.sim.read/spec/read/tt

# Runs for about 25 minutes, the read bench at tt and then its whole-macro deck
# again with a supply for each block, and writes doc/energy.rst.
# ENERGY_RUN=<read run folder> takes that run in place of the read bench, such
# as build/signoff/moiret/spec/read/tt after make signoff.
# signoff sim exits 1 when read energy is over its limit, which is the case
# this record is for, so the bench's command.log is checked to be fresh instead.
energy: stimulus layout
ifeq ($(ENERGY_RUN),)
	mkdir -p build/energy
	touch build/energy/read.stamp
	-$(SIGNOFF) sim signoff/moiret.toml read --corner tt
	test $(ENERGY_SIM)/command.log -nt build/energy/read.stamp
	$(PYTHON) -m moiret.energy $(ENERGY_SIM)
else
	$(PYTHON) -m moiret.energy $(ENERGY_RUN)
endif

clean:
	rm -rf build
