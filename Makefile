# Naikor build: leaf netlists from xschem, design sweeps, two-tone run

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = naikor_core naikor_bias_dac naikor_cascode_bias naikor_follower naikor_detector naikor_enable
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt

.PHONY: all netlist test signoff clean block sim
all: netlist

netlist: $(NETLISTS)

# xschem needs a private ~/.xschem, so it gets its own HOME under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# the Python packages that the calculators import
build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

# one sign-off bench at one locked corner: make sim BENCH=ac CORNER=tt
sim: netlist
	signoff sim signoff/naikor.toml $(BENCH) --corner $(CORNER)

# a deck that sign-off doesn't list, or a crossing outside the locked corners, with the
# folded extraction of the core that sign-off simulates (SCHEMATIC=1 for its schematic):
# make block BENCH=benches/blocks/bias_chain.sp CORNER=ff_cold_wcs
CORE_NETLIST = $(if $(SCHEMATIC),,-c build/folded/naikor_core.spice)
block: netlist $(if $(SCHEMATIC),,fold)
	$(PYTHON) scripts/blocksim.py $(BENCH) $(CORNER) $(CORE_NETLIST)

# signoff's own finger-by-finger extraction of the core and the follower. Each comes from a copy
# of the block's configuration without its extracted key, because that key names the folded
# netlist, which is made from this one and does not exist in a clean build.
.PHONY: extract
OWN_CONFIG = build/own_extraction
FOLDED_CELLS = naikor_core naikor_follower
extract: netlist layout
	$(PYTHON) scripts/bench_set.py --own --config $(OWN_CONFIG) --copy-only
	for cell in $(FOLDED_CELLS); do signoff extract $(OWN_CONFIG)/$$cell.toml $$cell || exit 1; done

# signoff's extraction with each RF cell's fingers folded back into one kit device, the
# netlist that the configurations simulate (design notes, section "The folded core"). It is
# remade from a fresh extraction every time, as the extraction itself is, so that it never
# trails the layout.
.PHONY: fold
fold: extract
	for cell in $(FOLDED_CELLS); do \
	  $(PYTHON) scripts/fold_rf.py build/extracted/$$cell.spice build/folded/$$cell.spice || exit 1; \
	done

# ac, noise, sparam and core_noise at the locked corners, and model, detector and function at
# tt, on signoff's own extraction in place of the folded core, JOBS side by side and without
# the mismatch samples; outside CI. Any row not met fails it.
.PHONY: signoff-netlist
signoff-netlist: netlist extract
	@mkdir -p build/signoff_netlist
	@{ $(PYTHON) scripts/bench_set.py --own --config $(OWN_CONFIG) --out build/signoff_netlist -j $(JOBS); \
	  echo $$? > build/signoff_netlist/status; } | tee build/signoff_netlist.md
	@exit $$(cat build/signoff_netlist/status)

# the schematic core's ac gain and S11 against the folded core, with the drawn junctions and each
# net's extracted wiring added one at a time (failures/schematic-core-gain.rst)
.PHONY: core-gap
core-gap: netlist fold
	@mkdir -p build/core_gap
	@$(PYTHON) scripts/core_gap.py $(CORNER) > build/core_gap/$(CORNER).md; status=$$?; \
	  cat build/core_gap/$(CORNER).md; exit $$status

signoff: netlist
	signoff run signoff/naikor.toml

clean:
	rm -rf build

# design sweeps and the two-tone run, recorded in doc/design_notes.rst
.PHONY: sweep-cells sweep-m1 sweep-w2 twotone
sweep-cells: netlist
	@mkdir -p build/sweeps
	$(PYTHON) scripts/sweep_cells.py | tee build/sweeps/cells.md

sweep-m1: netlist
	@mkdir -p build/sweeps
	$(PYTHON) scripts/sweep_m1.py | tee build/sweeps/m1.md

sweep-w2: netlist
	@mkdir -p build/sweeps
	$(PYTHON) scripts/sweep_w2.py | tee build/sweeps/w2.md

twotone: netlist $(if $(SCHEMATIC),,fold)
	$(PYTHON) scripts/blocksim.py benches/twotone.sp $(CORNER) $(CORE_NETLIST) > /dev/null
	$(PYTHON) -m naikor_rf.iip3 build/blocks/twotone-$(CORNER)/twotone.txt \
	  --f1 1.895e9 --f2 1.905e9 --pin-dbm -30 --start 1.1e-6 --stop 1.3e-6

# datasheet curves at the locked corners, the two-tone spectrum of make twotone at tt, the
# test_pin levels and wake-up of the last signoff run and the flow's picture of the sequencer, to doc/plots
.PHONY: plots
SIGNOFF_RUN = build/signoff/naikor/spec
plots: netlist fold
	$(PYTHON) scripts/plots.py --twotone build/blocks/twotone-tt/twotone.txt \
	  --sequence $(SIGNOFF_RUN)/sequence/tt/run.log --logic $(SIGNOFF_RUN)/logic/tt/sequencer_tb.log \
	  --sequencer-layout build/flow/reports/ihp-sg13g2/naikor_sequencer/base/final_all.webp.png \
	  --wakeup $(foreach corner,tt ss_hot ss_cold ff_cold,$(corner)=$(SIGNOFF_RUN)/wakeup/$(corner)/wakeup.txt)

# every drawn block from the kit's Magic generators (layout/CELL.tcl), and the pictures in doc/plots
.PHONY: layout layout-png
LAYOUT_CELLS = $(patsubst layout/%.tcl,%,$(wildcard layout/naikor_*.tcl))
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { echo "layout: no GDS for $$cell, see build/layout/$$cell.log"; exit 1; }; \
	done

layout-png: layout
	@for cell in $(LAYOUT_CELLS); do \
	  $${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# Once outside CI, with the folded core: every block's shortest bench at each crossing,
# the two-tone run at the locked corners and ff_cold_wcs, and mismatch at tt. Each script
# runs JOBS ngspice jobs side by side (4 unless set), and its tables are kept beside its runs.
.PHONY: crossings twotone-corners mismatch-bias mismatch-dac_codes mismatch-detector
TWOTONE_CORNERS = tt ss_hot ss_cold ff_cold ff_cold_wcs
JOBS ?= 4

crossings: netlist fold
	@mkdir -p build/crossings
	@{ $(PYTHON) scripts/crossings.py -j $(JOBS); echo $$? > build/crossings/status; } | tee build/crossings.md
	@exit $$(cat build/crossings/status)

# the corners' make twotone runs skip the fold, which is done once here
twotone-corners: netlist fold
	@mkdir -p build/twotone
	@{ $(PYTHON) scripts/crossings.py -j $(JOBS) --twotone $(TWOTONE_CORNERS); echo $$? > build/twotone/status; } \
	  | tee build/twotone/corners.md
	@exit $$(cat build/twotone/status)

# Every run has the folded core and follower and the other drawn blocks extracted. SAMPLES
# sets how many seeds (30 unless set).
SAMPLES ?= 30
DRAWN_BLOCKS = naikor_bias_dac naikor_cascode_bias naikor_detector naikor_enable
mismatch-bias mismatch-dac_codes mismatch-detector: mismatch-%: netlist fold extract-blocks
	@mkdir -p build/mismatch
	@{ $(PYTHON) scripts/mismatch.py -j $(JOBS) --samples $(SAMPLES) --block build/folded/naikor_follower.spice \
	  $(foreach cell,$(DRAWN_BLOCKS),--block build/extracted/$(cell).spice) $*; \
	  echo $$? > build/mismatch/$*.status; } | tee build/mismatch/$*.md
	@exit $$(cat build/mismatch/$*.status)

# signoff's extraction of each drawn block that is not folded, from its own configuration
.PHONY: extract-blocks
extract-blocks: netlist layout
	@for cell in $(DRAWN_BLOCKS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# LU.b and the wide-metal spacing on every drawn block; any violation fails
.PHONY: rules
rules: layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "rules $$cell"; \
	  $${PYTHON_EXE:-python3} scripts/rules.py --strict build/layout/$$cell.gds || exit 1; \
	done

# the detector entered with the test pin from 0 V as well as from vdd, at every locked
# corner, to show that the clear sets the code 0 level; outside CI
.PHONY: detector-start
detector-start: netlist layout
	signoff sim signoff/naikor.toml detector -j $(JOBS) --at from_vdd=0,1 --out build/detector_start

# Eq. 8 at each locked corner beside core_noise's extracted noise figure from the CI run of a7649a0; outside CI
.PHONY: eq8-corners
eq8-corners: netlist fold
	@mkdir -p build/sweeps
	$(PYTHON) scripts/eq8_corners.py -j $(JOBS) --simulated 1.66 2.14 1.28 1.38 | tee build/sweeps/eq8_corners.md

# the excess noise at tt split by part, extracted core and schematic core side by side; outside CI
.PHONY: noise-parts
noise-parts: netlist fold
	signoff sim signoff/naikor.toml noise --corner tt --out build/noise_parts/extracted
	signoff sim signoff/naikor.toml noise --corner tt --schematic --out build/noise_parts/schematic
	$(PYTHON) scripts/noise_parts.py \
	  extracted=build/noise_parts/extracted/spec/noise/tt/noise_parts.raw:build/folded/naikor_core.spice \
	  schematic=build/noise_parts/schematic/spec/noise/tt/noise_parts.raw:build/netlist/naikor_core.spice \
	  | tee build/noise_parts/table.md

# the real-number model's bench at one locked corner: make model CORNER=ss_cold
.PHONY: model
model: netlist
	signoff sim signoff/naikor.toml model --corner $(CORNER) --out build/model/$(CORNER)

# the sequencer's testbench around the model at tt and its reset test
.PHONY: logic flow
logic: netlist
	signoff sim signoff/naikor.toml logic --corner tt --out build/logic/run

# the stock OpenROAD flow on the sequencer, run afresh in build/flow, which the flow bench reads
flow:
	$(PYTHON) flow/run.py build/flow

# the test sequencer as d_cosim runs it in the sequence bench, and that bench at tt
.PHONY: cosim sequence
cosim: build/cosim/naikor_sequence.vvp

build/cosim/naikor_sequence.vvp: benches/sequence_cosim.sv rtl/naikor_sequencer.sv
	@mkdir -p build/cosim
	@rm -f $@
	iverilog -g2012 -Wall -s naikor_sequence_cosim -o $@.part $^
	mv $@.part $@

sequence: netlist cosim
	signoff sim signoff/naikor.toml sequence --corner tt --out build/sequence/tt

# the largest input in one mode at one corner, outside CI: the levels in one run from the
# operating point, each held for five of the mode's slowest constant, then the -30 dBm recovery
# (extracted core, SCHEMATIC=1 for its schematic; REFERENCE gives the settled gain asleep):
# make strong MODE=powerdown CORNER=ff_cold_wcs LEVELS="-10 -5 -2.5 0 2.5 5"
.PHONY: strong
MODE ?= normal
LEVELS ?= -25 -22.5 -20 -15 -10 -5 -2.5 0 5
strong: netlist $(if $(SCHEMATIC),,fold)
	$(PYTHON) scripts/strong_input.py run $(MODE) $(CORNER) --out build/strong/$(MODE)_$(CORNER) \
	  $(if $(SCHEMATIC),,--core build/folded/naikor_core.spice) $(if $(REFERENCE),--reference $(REFERENCE)) \
	  -- $(LEVELS)

# power-down mode changes, once outside CI: en dropped and raised in test mode (schematic core),
# and the wakeup bench with a -25 dBm tone and with code changes while asleep; isolation_db is
# the figure to read from the first, wake_ns and asleep_ua from the second
.PHONY: wake-modes
wake-modes: netlist fold
	$(PYTHON) scripts/blocksim.py benches/blocks/sleep_in_test.sp tt -o build/wake_modes/sleep_in_test
	signoff sim signoff/naikor.toml wakeup --corner tt --at emf=35.6m --out build/wake_modes/isolation
	signoff sim signoff/naikor.toml wakeup --corner tt --at t_code_out=20n --at t_code_back=45n \
	  --out build/wake_modes/codes
