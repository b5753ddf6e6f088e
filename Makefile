CONFIG := signoff/halfvolt.toml
BENCH ?= powerup
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := hv_array hv_mirror hv_a1
comma := ,
space := $(subst ,, )

.PHONY: all setup cells layout picture test sim powerup signoff model-params crossings mismatch split trim drift-yield drift-clocked plain plots pending clean

all: cells layout test

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

cells: cells/hv_resistors.spice

cells/hv_resistors.spice: cells/hv_resistors.tcl
	tclsh cells/hv_resistors.tcl

# hv_core from its Magic scripts, blocks first
layout: build/gds/hv_core.gds

build/gds/hv_core.gds: $(wildcard layout/*.tcl)
	rm -rf build/mag build/gds
	mkdir -p build/mag build/gds
	for block in $(BLOCKS); do $(MAGIC) layout/$$block.tcl </dev/null >build/mag/$$block.log 2>&1 || exit 1; done
	$(MAGIC) layout/hv_core.tcl </dev/null >build/mag/hv_core.log 2>&1
	test -s $@ || { cat build/mag/hv_core.log; exit 1; }

# layout picture for the docs, with the kit's layer colours; needs the klayout Python module
picture: layout
	$(PYTHON_EXE) analysis/layout_picture.py build/gds/hv_core.gds doc/hv_core_layout.png --width 700

test: setup cells
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing
sim: cells layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

powerup: setup cells layout
	signoff sim $(CONFIG) powerup --corner tt --samples 0

signoff: setup cells layout
	signoff run $(CONFIG)

# the model's parameter sets of the three corners and its datasheet figure, from the model bench with the core extracted
MODEL_CORNERS := tt ss_cold ff_hot

model-params: setup cells layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0 -j 3 --out build/plots/model
	for corner in $(MODEL_CORNERS); do \
	    sed '1s|$$|; written by make model-params|' build/plots/model/spec/model/$$corner/fit.svh >model/halfvolt_$$corner.svh || exit 1; \
	done
	$(PYTHON) -m analysis.plots --runs build/plots --only-model

# the outside-CI runs simulate the extracted core unless CORE=schematic
CORE ?= extracted
CORE_FLAG := $(if $(filter schematic,$(CORE)),--schematic,)

# 300 mismatch samples of the power-up at ss_cold in each output mode, outside CI; the
# typical-only rows that the tool also judges at this corner are left out of the verdict
MISMATCH_JOBS ?= 8

mismatch: setup cells layout
	mkdir -p build
	signoff sim $(CONFIG) powerup --corner ss_cold --samples 300 $(CORE_FLAG) -j $(MISMATCH_JOBS) --out build/mismatch >build/mismatch.log 2>&1 || true
	grep -E '^powerup ss_cold.* mismatch|^row vref(09)?_spread' build/mismatch.log
	grep -q '^row vref_spread, met' build/mismatch.log
	grep -q '^row vref09_spread, met' build/mismatch.log

# VREF spread at ss_cold with VSEL low split into groups of cells, outside CI: one copy of the project a group
# under build/split, with the kit's mismatch switched off in every cell outside the group, and a
# whole run in which every cell varies; schematic core, since the extracted one is flat
SPLIT_SAMPLES ?= 100
SPLIT_JOBS ?= 4
SPLIT_GROUPS := amplifiers copies diodes resistors other
CELLS_amplifiers := hv_a1 hv_a2 hv_a3
CELLS_copies := hv_mirror
CELLS_diodes := hv_diodes
CELLS_resistors := hv_resistors hv_trim
CELLS_other := hv_decoder hv_ibias hv_startup hv_enable
LEAF_CELLS := $(foreach group,$(SPLIT_GROUPS),$(CELLS_$(group)))
CELLS_whole := $(LEAF_CELLS)

split: setup cells
	$(foreach group,whole $(SPLIT_GROUPS),tclsh scripts/mismatch_copy.tcl build/split/$(group) $(filter-out $(CELLS_$(group)),$(LEAF_CELLS)) &&) true
	for group in whole $(SPLIT_GROUPS); do \
	    (cd build/split/$$group && signoff sim $(CONFIG) powerup --corner ss_cold --schematic --samples $(SPLIT_SAMPLES) --at vsel=0 -j $(SPLIT_JOBS) --out build/powerup >sim.log 2>&1); \
	    grep -E '^powerup ss_cold mismatch' build/split/$$group/sim.log | sed "s/^/$$group: /"; \
	done
	$(PYTHON) -m analysis.split $(addprefix build/split/,$(SPLIT_GROUPS)) --whole build/split/whole --samples $(SPLIT_SAMPLES) \
	    --record doc/mismatch_split.txt --command "make split SPLIT_SAMPLES=$(SPLIT_SAMPLES)"

# trim code from one VREF reading at 27 C and code 100, tried on the drift_yield row's 20 samples
# at tt with the core extracted, outside CI; about 12 minutes on 4 cores
trim: setup cells layout
	mkdir -p build/split
	signoff sim $(CONFIG) drift --corner tt --samples 20 $(CORE_FLAG) -j 4 --at screen=0 --out build/split/trim >build/split/trim.log 2>&1 || true
	grep -E '^drift tt' build/split/trim.log
	$(PYTHON) -m analysis.trim build/split/trim/spec/drift --samples 20 --core $(CORE) --record doc/trim_procedure.txt --command "make trim CORE=$(CORE)"

# drift at ss_cold on mismatch samples, each at its own best code, core extracted, outside CI;
# about 2.5 CPU minutes a sample, so about an hour on 4 cores for 100
DRIFT_SAMPLES ?= 100
DRIFT_JOBS ?= 4

drift-yield: setup cells layout
	mkdir -p build
	signoff sim $(CONFIG) drift --corner ss_cold --samples $(DRIFT_SAMPLES) $(CORE_FLAG) -j $(DRIFT_JOBS) --out build/drift-yield >build/drift-yield.log 2>&1 || true
	grep -E '^drift ss_cold' build/drift-yield.log
	$(PYTHON) -m analysis.drift_yield build/drift-yield/spec/drift --corner ss_cold --samples $(DRIFT_SAMPLES) \
	    --core $(CORE) --record doc/drift_yield.txt --command "make drift-yield DRIFT_SAMPLES=$(DRIFT_SAMPLES) CORE=$(CORE)"

# every trim code's drift with the block's own clock, from the model bench's clocked runs at one
# corner, outside CI (the drift bench holds A1's phases); about 100 CPU minutes
DRIFT_CLOCKED_CORNER ?= tt
DRIFT_CLOCKED_JOBS ?= 8

drift-clocked: setup cells layout
	mkdir -p build
	signoff sim $(CONFIG) model --corner $(DRIFT_CLOCKED_CORNER) --samples 0 --at code=0,1,2,3,4,5,6,7 -j $(DRIFT_CLOCKED_JOBS) \
	    --out build/drift-clocked >build/drift-clocked.log 2>&1 || true
	$(PYTHON) -m analysis.drift_clocked build/drift-clocked/spec/model --corner $(DRIFT_CLOCKED_CORNER) \
	    --record doc/drift_clocked_$(DRIFT_CLOCKED_CORNER).txt --command "make drift-clocked DRIFT_CLOCKED_CORNER=$(DRIFT_CLOCKED_CORNER)"

# the kit's own library and parameter checks, as a user's simulator reads the IP, outside signoff;
# each corner as name:process:temperature:supply
PLAIN_CORNERS := ss_cold:ss:-40:1.62 tt:tt:27:1.8 ff_hot:ff:85:1.98

plain: setup cells
	for corner in $(PLAIN_CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    mkdir -p build/plain/$$1; \
	    sed -e "s|@PROCESS@|$$2|" -e "s|@TEMP@|$$3|" -e "s|@VDD@|$$4|" -e "s|@ROOT@|$(CURDIR)|" benches/plain.sp >build/plain/$$1/plain.sp; \
	    (cd build/plain/$$1 && ngspice -b plain.sp >plain.log 2>&1) || exit 1; \
	done
	$(PYTHON) -m analysis.plain $(foreach corner,$(PLAIN_CORNERS),$(word 1,$(subst :, ,$(corner)))=build/plain/$(word 1,$(subst :, ,$(corner)))/plain.log)

# shortest benches at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives ss_hot_low_supply ff_cold_high_supply ff_cold_high_passives

crossings: setup cells layout
	for corner in $(CROSSINGS); do \
	    for bench in powerup stability; do \
	        signoff sim crossings.toml $$bench --corner $$corner --samples 0 | grep -v '^row' || exit 1; \
	    done; \
	done

# datasheet plots in doc/, outside CI: each bench in a folder of its own under build/plots, two
# corners at a time, with the runs of the 0.9 V rows, and noise and supply rejection once more with
# the bench's load opened. The typical-only rows are judged at every corner given and miss there, so the
# tool's exit status is left aside; analysis/plots.py refuses a missing or garbled run.
PLOT_BENCHES := powerup enable line noise psrr model
PLOT_TT_BENCHES := ibias stability
PLOT_BARE_BENCHES := noise psrr

plots: setup cells layout
	mkdir -p build/plots
	signoff sim $(CONFIG) drift --corner tt,ss_cold,ff_hot --samples 0 --at screen=0 --out build/plots/drift -j 2 >build/plots/drift.log 2>&1; \
	    grep -v '^row' build/plots/drift.log
	for bench in $(PLOT_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/$$bench -j 2 >build/plots/$$bench.log 2>&1; \
	    grep -v '^row' build/plots/$$bench.log; \
	done
	for bench in $(PLOT_BARE_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt,ss_cold,ff_hot --samples 0 --at rload=1e15 --out build/plots/$${bench}_bare -j 2 >build/plots/$${bench}_bare.log 2>&1; \
	    grep -v '^row' build/plots/$${bench}_bare.log; \
	done
	for bench in $(PLOT_TT_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/plots/$$bench -j 2 >build/plots/$$bench.log 2>&1; \
	    grep -v '^row' build/plots/$$bench.log; \
	done
	$(PYTHON) -m analysis.plots --runs build/plots --to doc

pending:
	@cat signoff/pending

clean:
	rm -rf build
