# Annexrail build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/annexrail.toml
JOBS    ?= $(shell nproc)

.PHONY: all netlists sim test unit signoff clean

all: rtl netlists

include rtl/rtl.mk
include layout/layout.mk

netlists: netlist/annexrail_div.spice

netlist/annexrail_div.spice: netlist/gen_div.py
	$(PYTHON) netlist/gen_div.py > $@

# whole circuit at typical: power-up, standby, wake and 1 mA
sim: rtl
	$(SIGNOFF) sim $(CONFIG) func --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# The sign-off prints what is still open; only a last line of SIGNOFF PASS is signed off.
signoff: rtl
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: rtl-lint signoff unit

clean:
	rm -rf build
