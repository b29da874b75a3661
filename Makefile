# sbpa: build everything from source, run the tests and the sign-off.
#   make            the sequencer's netlist from its RTL, and the sizing check
#   make test       the measurement tests, then `signoff run` on each configuration in signoff/
#   make sim BENCH=wake CORNER=tt    one bench at one corner (signoff sim)
#   make sizing     regenerate cir/sizing.spice from the DC sweeps (commit the result)

SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR := /tmp
LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BENCH ?= wake
CORNER ?= tt

.PHONY: all rtl sizing sizing-check test pytest signoff sim plots clean

all: rtl sizing-check

rtl: build/rtl/sbpa_seq.spice

build/rtl/sbpa_seq.spice: rtl/sbpa_seq.sv rtl/synth.ys rtl/synth.tcl rtl/to_spice.py
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -s rtl/synth.ys
	$(PYTHON) rtl/to_spice.py build/rtl/sbpa_seq.json $@

# cir/sizing.spice is generated and committed; the check regenerates it and fails if it differs.
sizing:
	$(PYTHON) design/sizing.py --out cir/sizing.spice --workdir build/sizing

sizing-check:
	$(PYTHON) design/sizing.py --out build/sizing/sizing.spice --workdir build/sizing
	diff -u cir/sizing.spice build/sizing/sizing.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done
	@echo "== signoff/pending (figures not yet met and parts not yet built):"; cat signoff/pending

test: pytest signoff

sim: all
	signoff sim signoff/sbpa.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# The datasheet's curves (schematic, tt): doc/compression_tt.png and doc/wake_tt.png, committed.
plots: all
	signoff sim signoff/sbpa.toml compression wake --corner tt --out build/plots
	$(PYTHON) doc/plots.py build/plots doc
