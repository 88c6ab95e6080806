# ============================================================================
# Makefile  vigquotient build, benches and tests
# ============================================================================
CONFIG   := signoff/vigquotient.toml
CORNER   ?= tt
PYTHON   ?= python3
export TMPDIR ?= /tmp

.PHONY: all netlist typ corners testmode test pytest signoff clean

all: netlist

# ----------------------------------------------------------------------------
# Test register netlist, generated from the SystemVerilog
# ----------------------------------------------------------------------------
netlist: build/logic/vq_testreg.sp

build/logic/vq_testreg.sp: logic/vq_testreg.sv logic/synth.tcl scripts/netlist_spice.py
	mkdir -p build/logic
	yosys -q -c logic/synth.tcl
	$(PYTHON) scripts/netlist_spice.py build/logic/vq_testreg.v $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# typ: whole divider on transistors at typical, V_B 0.3 to 0.8 V at
# V_C of -0.3, 0 and 0.3 V, after the gain trim search.
typ: netlist
	signoff sim $(CONFIG) transfer --corner tt

# corners: the same sweep at one corner (CORNER=tt, slow_cold or fast_hot),
# then the fixed-seed mismatch run of the offset.
corners: netlist
	signoff sim $(CONFIG) transfer --corner $(CORNER) --at temp=-40,27,125
	signoff sim $(CONFIG) offset --corner $(CORNER)

testmode: netlist
	signoff sim $(CONFIG) testmode --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the verdict is each run's last line.
signoff: netlist
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config; \
	done

clean:
	rm -rf build
