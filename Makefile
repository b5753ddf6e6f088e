CONFIG := signoff/halfvolt.toml
BENCH ?= powerup
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup cells test sim powerup signoff pending clean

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
