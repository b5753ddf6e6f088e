CONFIG := signoff/halfvolt.toml
BENCH ?= powerup
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup cells test sim powerup signoff crossings pending clean

all: cells test

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

cells: cells/hv_resistors.spice

cells/hv_resistors.spice: cells/hv_resistors.tcl
	tclsh cells/hv_resistors.tcl

test: setup cells
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing
sim: cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

powerup: setup cells
	signoff sim $(CONFIG) powerup --corner tt

signoff: setup cells
	signoff run $(CONFIG)

# shortest benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives ss_hot_low_supply ff_cold_high_supply

crossings: setup cells
	for corner in $(CROSSINGS); do \
	    for bench in powerup stability; do \
	        signoff sim crossings.toml $$bench --corner $$corner --samples 0 | grep -v '^row' || exit 1; \
	    done; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
