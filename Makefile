# Annexrail build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/annexrail.toml
JOBS    ?= $(shell nproc)

.PHONY: all netlists sim test unit signoff logs results crossings powerup flow plots clean

all: rtl netlists

include rtl/rtl.mk
include layout/layout.mk

netlists: netlist/annexrail_div.spice netlist/annexrail_clamp.spice

netlist/annexrail_div.spice: netlist/gen_div.py
	$(PYTHON) netlist/gen_div.py > $@

netlist/annexrail_clamp.spice: netlist/gen_clamp.py
	$(PYTHON) netlist/gen_clamp.py > $@

# whole circuit at typical: power-up, standby, wake and 1 mA
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) func --corner tt

# crossing corners, outside CI; the figures go into doc/notes/crossings.md
crossings: rtl layout
	crossings/run.sh

# power-up timing of the datasheet, outside CI: the first wake 20 to 200 us after VIN reaches 1.62 V on a
# 1 us ramp, and 100 us after it on a 50 us ramp, each with a standby entry 10 us later, at the three corners,
# into build/powerup
POWERUP_FAST := --at twake_after=20u,50u,100u,200u --at iload=0,2e-5
POWERUP_SLOW := --at tramp=50u --at iload=0,2e-5

powerup: rtl layout
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) powerup --corner $$corner -j $(JOBS) $(POWERUP_FAST) --out build/powerup/$$corner || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) powerup --corner $$corner -j $(JOBS) $(POWERUP_SLOW) --out build/powerup/slow_$$corner || exit 1; \
	done

# sequencer through the stock ORFS flow on sky130hd, into build/flow
flow:
	flow/run.sh build/flow

# datasheet curves from bench runs, and the drawn cells' layouts
plots: rtl layout-plots
	$(PYTHON) doc/plot_curves.py

unit:
	$(PYTHON) -m pytest -q tests

# The sign-off prints what is still open; only a last line of SIGNOFF PASS is signed off.
# Every configuration under signoff/ is run, the drawn cells' own and the regulator's, which simulates them extracted.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

# signoff passes a run whose ngspice log says "can't parse" or "singular matrix" (a 'tool:' row in
# signoff/pending), so the logs of the runs just made are scanned for both.
logs:
	$(PYTHON) benches/scan_logs.py $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

# The committed results tables against the runs just made
results:
	$(PYTHON) doc/results.py --check

test: rtl-lint signoff logs results unit

clean:
	rm -rf build
