# ============================================================================
# Makefile  vigquotient build, benches and tests
# ============================================================================
CONFIG      := signoff/vigquotient.toml
CORNER      ?= tt
BASE_PYTHON ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
export TMPDIR ?= /tmp

# Benches run python3 through signoff, so the project's environment leads PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist typ corners crossings mismatch testmode model logic flow datasheet gds layout test pytest signoff clean

all: netlist

# ----------------------------------------------------------------------------
# Python environment from requirements.txt
# ----------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Test register netlist, generated from the SystemVerilog
# ----------------------------------------------------------------------------
netlist: venv build/logic/vq_testreg.sp

build/logic/vq_testreg.sp: logic/vq_testreg.sv logic/synth.tcl scripts/netlist_spice.py | $(VENV)/installed
	mkdir -p build/logic
	yosys -q -c logic/synth.tcl
	$(PYTHON) scripts/netlist_spice.py build/logic/vq_testreg.v $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# typ: whole divider on transistors at typical, V_B 0.3 to 0.8 V at
# V_C of -0.3, 0 and 0.3 V, after the gain trim search.
typ: netlist gds
	signoff sim $(CONFIG) transfer --corner tt

# corners: the same sweep at one corner, then the fixed-seed mismatch run.
# CORNER takes a corner name or slow, typical and fast. TEMP and VDD set one
# point; with no TEMP the sweep covers -40, 27 and 125 C. SWEEP and MISMATCH
# name the benches, so a short bench can stand in for a quick check.
TEMP     ?=
VDD      ?=
SWEEP    ?= transfer
MISMATCH ?= offset
corner_of = $(or $(filter tt slow_cold fast_hot,$(1)),$(if $(filter slow,$(1)),slow_cold),$(if $(filter typical,$(1)),tt),$(if $(filter fast,$(1)),fast_hot))
CORNER_NAME = $(call corner_of,$(CORNER))
POINT = --at temp=$(or $(TEMP),-40,27,125) $(if $(VDD),--at vdd=$(VDD))

corners: netlist gds
	@test -n "$(CORNER_NAME)" || { echo "make: CORNER=$(CORNER) is none of tt, slow_cold, fast_hot, slow, typical, fast"; exit 2; }
	$(foreach bench,$(SWEEP),signoff sim $(CONFIG) $(bench) --corner $(CORNER_NAME) $(POINT) &&) true
	$(foreach bench,$(MISMATCH),signoff sim $(CONFIG) $(bench) --corner $(CORNER_NAME) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) &&) true

# crossings: each block's shortest bench once at the crossing corners, kept
# out of CI. The table of figures is written to build/crossings/table.txt.
CROSSINGS        := slow_cold_low fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := squarer buffer pool testmux testreg vtref supply

crossings: netlist gds
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/vigquotient.crossings.toml $$bench --corner $$corner \
	      || echo "crossing $$bench $$corner: the run failed"; \
	  done; \
	  signoff sim crossings/vq_core.crossings.toml core --corner $$corner --samples 0 \
	    || echo "crossing core $$corner: the run failed"; \
	done 2>&1 | tee build/crossings/table.txt

# mismatch: the long mismatch run, kept out of CI. 200 fixed-seed samples of
# the divider's offset and of the core alone at each corner, then each sigma
# with its one-sided 95% upper bound in build/mismatch/record.txt. A run that
# misses a row still leaves its figures, and every run is recorded.
MISMATCH_SAMPLES ?= 200
MISMATCH_CORNERS := tt slow_cold fast_hot

mismatch: netlist gds
	mkdir -p build/mismatch
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples $(MISMATCH_SAMPLES) --out build/mismatch/offset_$$corner \
	    > build/mismatch/offset_$$corner.log 2>&1 || echo "mismatch: offset at $$corner missed a row or failed"; \
	  signoff sim signoff/vq_core.toml core --corner $$corner --samples $(MISMATCH_SAMPLES) --out build/mismatch/core_$$corner \
	    > build/mismatch/core_$$corner.log 2>&1 || echo "mismatch: core at $$corner missed a row or failed"; \
	done
	$(PYTHON) -m vigquotient.mismatch $(foreach corner,$(MISMATCH_CORNERS),build/mismatch/offset_$(corner)/spec/values.csv build/mismatch/core_$(corner)/spec/values.csv) \
	  | tee build/mismatch/record.txt

testmode: netlist gds
	signoff sim $(CONFIG) testmode --corner $(CORNER)

# model: block benches, the fit and the nine-point comparison at each corner,
# or at one with CORNER set on the command line.
model: netlist gds
	signoff sim $(CONFIG) model $(if $(filter command line,$(origin CORNER)),--corner $(CORNER_NAME))

# ----------------------------------------------------------------------------
# Test register logic
# ----------------------------------------------------------------------------
logic: venv
	$(PYTHON) -m vigquotient.logic bench
	$(PYTHON) -m vigquotient.logic reset

flow: venv
	$(PYTHON) -m vigquotient.flow

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Plots, the characteristics table and the README's results table, from the
# last whole sign-off run; with none yet, the run is made first.
RUN := build/signoff/vigquotient

datasheet: venv
	test -f $(RUN)/spec/values.csv || $(MAKE) netlist gds signoff
	$(PYTHON) scripts/datasheet.py $(RUN)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# gds only draws, for CI and the layout fault; layout also signs off the core
# and runs the transfer bench on the extracted core.
gds: venv
	$(PYTHON) scripts/layout_core.py

layout: gds
	signoff run signoff/vq_core.toml
	signoff sim $(CONFIG) transfer --corner tt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the verdict is each run's last line.
signoff: netlist gds
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config; \
	done

clean:
	rm -rf build
