CELLS := lull_sc__majinv_1 lull_sc__suminv_1 lull_sc__gcarry2inv_1 lull_sc__schinv_1

# PYTHON ENVIRONMENT
# build/venv holds the package and its test tools. Every recipe, and every bench
# that signoff starts, finds python3 there first.
VENV := build/venv
VENV_READY := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export OMP_NUM_THREADS := 1
# nproc counts OMP_NUM_THREADS as a limit, so it is asked without it.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# Runs a step and prints its wall time and processor time, passing its exit
# status on, so growth is seen before the CI limit is reached. The times are
# also appended to build/step_times.txt, which .ci/run prints at the end;
# steps inside another step are printed only.
STEP_TIMES := build/step_times.txt
timed = $(PYTHON) -m lullcarry.steptime "$(1)" --log $(STEP_TIMES) -- '$(2)'
timed_inside = $(PYTHON) -m lullcarry.steptime "$(1)" -- '$(2)'

BUILT_CDL := $(CELLS:%=build/cdl/%.cdl)
BUILT_MAG := $(CELLS:%=build/mag/%.mag)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
BUILT_GDS := $(CELLS:%=build/gds/%.gds)
BUILT_SPICE := $(CELLS:%=build/extracted/%.spice)
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v)

# Corners come from the locked limits file.
CORNERS := $(shell $(PYTHON) -m lullcarry.operating names)
TYPICAL := $(shell $(PYTHON) -m lullcarry.operating typical)
BUILT_LIB := $(CORNERS:%=build/lib/lull_sc__%.lib)
ifeq ($(CORNERS),)
$(error no corners read from signoff/lull_sc.limits.toml)
endif
ifeq ($(TYPICAL),)
$(error no typical corner read from signoff/lull_sc.limits.toml)
endif

KIT_DECK := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc
FEOL_DECK := build/implants/sky130A_feol.lydrc

# Kit cells that the blocks contain, characterised at our supply
KIT_CELLS := $(shell grep -v '^\s*$$' block/kit_cells.txt)
KIT_LIB := $(CORNERS:%=build/lib/kit/sky130_fd_sc_hd__%.lib)
ifeq ($(KIT_CELLS),)
$(error no kit cells read from block/kit_cells.txt)
endif

.PHONY: all venv library models side-states views kit-lib blocks block-function block-timing block-timing-check chain-timing template check test \
	implants signoff pending clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(VENV_READY) library

# The venv is made once; a changed pyproject.toml installs the package again.
venv: $(VENV_READY)

$(VENV_READY): pyproject.toml
	test -x $(VENV)/bin/python || python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

library: $(BUILT_CDL) $(BUILT_MAG)

models: $(BUILT_LIB) $(BUILT_VERILOG)

# SCHEMATICS
build/cdl/%.cdl: cells/$$*/$$*.sch cells/$$*/$$*.sym lullcarry/schematic.py
	$(PYTHON) -m lullcarry.schematic $* --out build/cdl

# LAYOUTS
# One Magic run draws the cell and writes its .mag, GDS and LEF together.
build/mag/%.mag: cells/$$*/$$*.tcl layout/template.tcl layout/template_numbers.tcl layout/write_views.tcl
	mkdir -p build/mag build/gds build/lef build/magic/$*
	rm -f build/mag/$*.mag build/gds/$*.gds build/lef/$*.lef
	cd build/magic/$* && CELL=$* MAG_DIR=../../mag GDS_DIR=../../gds LEF_DIR=../../lef \
		$(MAGIC) $(CURDIR)/layout/write_views.tcl > magic.log 2>&1 \
		|| (tail -30 magic.log; exit 1)
	test -s build/gds/$*.gds && test -s build/lef/$*.lef

build/lef/%.lef build/gds/%.gds: build/mag/%.mag ;

# EXTRACTION
# signoff extract writes the netlist that its own checks simulate, and the
# characteriser reads exactly that netlist.
$(BUILT_SPICE) &: $(BUILT_MAG) $(BUILT_CDL)
	signoff extract signoff/lull_sc.toml $(CELLS)

# CHARACTERISATION
# Side states are screened at one grid point, and SEARCH=--full-search runs
# every one on the whole grid instead.
SEARCH ?=
$(BUILT_LIB) &: $(BUILT_SPICE) $(BUILT_LEF) lullcarry/characterise.py lullcarry/measure.py lullcarry/kit.py lullcarry/liberty.py \
		lullcarry/cells.py lullcarry/spice.py benches/characterise/arc.sp.in \
		benches/characterise/grid.sp.in signoff/lull_sc.limits.toml
	$(PYTHON) -m lullcarry.characterise $(CELLS) --jobs $(JOBS) --out build/lib $(SEARCH)

# SIDE-STATE SCREEN
# Holds the screen to the committed full search, which must be of the netlists
# just extracted and cover every cell, and the built Liberty to its slowest
# delays. It simulates nothing. The record is written by
#   python3 -m lullcarry.characterise $(CELLS) --full-search --record $(SIDE_STATES) --out build/lib/full
SIDE_STATES := tests/cases/characterise/side_states.json

side-states: $(BUILT_LIB)
	$(PYTHON) -m lullcarry.characterise $(CELLS) --check-record $(SIDE_STATES) --out build/lib

# VERILOG
# Specify delays come from the typical corner's Liberty.
$(BUILT_VERILOG) &: build/lib/lull_sc__$(TYPICAL).lib lullcarry/verilog.py
	$(PYTHON) -m lullcarry.verilog $< $(CELLS) --out build/verilog

# COMMITTED VIEWS
# Copies the rebuilt views over the committed ones; signoff's rebuilt check
# compares the two on every landing.
views: library models
	mkdir -p views/cdl views/mag views/lef views/lib views/verilog
	cp $(BUILT_CDL) views/cdl/
	cp $(BUILT_MAG) views/mag/
	cp $(BUILT_LEF) views/lef/
	cp $(BUILT_LIB) views/lib/
	cp $(BUILT_VERILOG) views/verilog/

# KIT CELLS AT OUR SUPPLY
# Remade when the kit cell list changes, not on every landing; signoff/kit_hd.toml
# simulates the committed files again. Sequential cells are left to their own
# characteriser, which says so.
kit-lib: $(VENV_READY)
	$(PYTHON) -m lullcarry.characterise --library kit $(KIT_CELLS) --jobs $(JOBS) --out build/lib/kit
	mkdir -p views/lib/kit
	cp $(KIT_LIB) views/lib/kit/

# BLOCKS
# Three runs of OpenROAD-flow-scripts on the accumulator, timed at the slow
# corner: our carry path, a ripple of the kit's full adder, and the flow's own
# adder. Each run starts from an empty folder, because the flow's own
# dependencies do not see our views change.
BLOCKS := accumulator accumulator_kit accumulator_stock
SLOW := $(shell $(PYTHON) -m lullcarry.operating slow)
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd
BUILT_BLOCKS := $(BLOCKS:%=$(FLOW_RESULTS)/%/base/6_final.gds)
BLOCK_SOURCES := block/flow.mk block/constraint.sdc block/dont_touch.tcl block/pdn_touch.tcl $(wildcard block/rtl/*.v) \
	$(wildcard block/synth/*.v)
ifeq ($(SLOW),)
$(error no slow corner read from signoff/lull_sc.limits.toml)
endif

blocks: $(BUILT_BLOCKS)

$(FLOW_RESULTS)/%/base/6_final.gds: block/%/config.mk $(BLOCK_SOURCES) $(BUILT_LEF) $(BUILT_GDS) \
		build/lib/lull_sc__$(SLOW).lib views/lib/kit/sky130_fd_sc_hd__$(SLOW).lib
	rm -rf $(FLOW_WORK)/*/sky130hd/$*
	mkdir -p $(FLOW_WORK)
	@$(call timed_inside,flow $*,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/block/$*/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
		LULL_ROOT=$(CURDIR) LULL_CORNER=$(SLOW) NUM_CORES=1 finish > $(FLOW_WORK)/$*.log 2>&1 \
		|| (tail -40 $(FLOW_WORK)/$*.log; exit 1))
	test -s $@

# BLOCK FUNCTION
# Cell counts of the two mapped adders, the Schmitt instance in the routed
# block, each routed netlist against the RTL, the exhaustive 4-bit build and
# the proof of the mapped adder.
BLOCK_FUNCTION := $(PYTHON) -m lullcarry.blockfunction

block-function: $(BUILT_BLOCKS)
	$(BLOCK_FUNCTION) count $(FLOW_RESULTS)/accumulator/base/1_2_yosys.v
	$(BLOCK_FUNCTION) count $(FLOW_RESULTS)/accumulator_kit/base/1_2_yosys.v --adder kit
	$(BLOCK_FUNCTION) schmitt $(FLOW_RESULTS)/accumulator/base/6_final.v
	$(BLOCK_FUNCTION) simulate $(FLOW_RESULTS)/accumulator/base/6_final.v
	$(BLOCK_FUNCTION) simulate $(FLOW_RESULTS)/accumulator_kit/base/6_final.v --define KIT_FRONTEND
	$(BLOCK_FUNCTION) simulate $(FLOW_RESULTS)/accumulator_stock/base/6_final.v --define KIT_FRONTEND
	$(BLOCK_FUNCTION) exhaustive
	$(BLOCK_FUNCTION) prove

# TEMPLATE FROM THE KIT
template: $(VENV_READY)
	$(PYTHON) -m lullcarry.template

# CHECKS
test: $(VENV_READY)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist worksteal -p no:cacheprovider

pending:
	@echo "signoff/pending, $$(grep -c . signoff/pending) rows:"; cat signoff/pending

# IMPLANT PLACEMENTS
# The placements go into one GDS for the front-end group of the kit's
# sky130A.lydrc, and the own rules cover what that group passes over.
implants: library $(FEOL_DECK)
	$(PYTHON) -m lullcarry.implants --strict --deck $(FEOL_DECK) --workdir build/implants $(BUILT_GDS)

# The kit's deck ships with its front-end group off. The copy turns it on and
# the back-end and grid groups off, and runs on 2 threads instead of 4. Each
# edit must change exactly one line, so that a changed kit deck stops here.
$(FEOL_DECK): $(KIT_DECK)
	mkdir -p $(@D)
	sed -E -e 's/^(FEOL +=) false/\1 true/' -e 's/^(BEOL +=) true/\1 false/' \
		-e 's/^(OFFGRID +=) true/\1 false/' -e 's/^threads\(4\)$$/threads(2)/' $< > $@.new
	test "$$(diff $< $@.new | grep -c '^>')" = 4
	mv $@.new $@

# BLOCK TIMING
# OpenSTA on the routed blocks at the slow corner, from the flow's results
# folder, and the group-carry chain against ngspice on the extracted cells.
# CI writes the table into build/; make block-timing writes the note's table.
block-timing: $(BUILT_BLOCKS)
	$(PYTHON) -m lullcarry.blocktiming report --corner $(SLOW) --results $(FLOW_RESULTS) \
		--table doc/block_timing.inc

block-timing-check: $(BUILT_BLOCKS)
	$(PYTHON) -m lullcarry.blocktiming report --corner $(SLOW) --results $(FLOW_RESULTS) \
		--table build/block_timing.inc

chain-timing: $(BUILT_SPICE)
	$(PYTHON) -m lullcarry.blocktiming crosscheck --corner $(SLOW) --netlists build/extracted

signoff: library models
	signoff run signoff/lull_sc.toml
	signoff run signoff/kit_hd.toml

# The tests first, then sign-off on what was just built
check: $(VENV_READY)
	rm -f $(STEP_TIMES)
	@$(call timed,unit tests,$(MAKE) --no-print-directory test)
	@$(call timed,schematics and layouts,$(MAKE) --no-print-directory -j$(JOBS) library)
	@$(call timed,implant placement check,$(MAKE) --no-print-directory implants)
	@$(call timed,extraction and characterisation,$(MAKE) --no-print-directory models)
	@$(call timed,side-state screen,$(MAKE) --no-print-directory side-states)
	@$(call timed,carry chain against ngspice,$(MAKE) --no-print-directory chain-timing)
	@$(call timed,three blocks through the flow,$(MAKE) --no-print-directory -j3 blocks)
	@$(call timed,block function,$(MAKE) --no-print-directory block-function)
	@$(call timed,block timing,$(MAKE) --no-print-directory block-timing-check)
	@$(call timed,signoff run lull_sc,signoff run signoff/lull_sc.toml)
	@$(call timed,signoff run kit_hd,signoff run signoff/kit_hd.toml)

clean:
	rm -rf build
