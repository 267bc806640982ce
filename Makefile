PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlists logic layout

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

# the core's lvs schematic: leaf netlists and the core's wiring, without the estimated wire loads
CORE_LEAVES := pa60_driver pa60_output pa60_adaptive_bias pa60_bias_dac
build/netlist/pa60_core.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/pa60_core.spice
	cat $^ | grep -v cparasitic > $@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/pa60_core.gds build/netlist/pa60_core.spice

# The kit's PCell library writes and removes fixed names in the temporary folder, so two builds at
# once (the planted faults) race there unless each has its own.
build/layout/pa60_core.gds: layout/pa60_core.tcl layout/npn_cells.py layout/extblock.py
	@rm -rf $(@D) && mkdir -p $(@D)/pycell_tmp
	TMPDIR=$(CURDIR)/$(@D)/pycell_tmp $(PYTHON_EXE) layout/npn_cells.py $(@D) 1 2 5 10
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pa60_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

doc/pa60_core.png: build/layout/pa60_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 700

logic: build/logic/pa60_trim.vvp

build/logic/pa60_trim.vvp: logic/pa60_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

unit:
	python3 -m pytest -q tests

signoff: all
	@cat signoff/pending
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: unit signoff

system: all
	signoff sim signoff/pa60.toml system --corner tt

# the trim logic through the stock OpenROAD flow, in build/flow
flow:
	python3 benches/flow.py

.PHONY: flow

TRIM60_JOBS ?= 2
TRIM60 := signoff sim signoff/pa60.toml trim --corner tt,slow_cold,fast_cold --samples 60 -j $(TRIM60_JOBS) --out build/trim60

# the table is written whatever the run's status, so failed samples are recorded too
trim60: all
	@mkdir -p build
	$(TRIM60) > build/trim60.log 2>&1; echo $$? > build/trim60.status
	python3 benches/trim60_table.py build/trim60 doc/trim60.rst --command "$(TRIM60)" --status $$(cat build/trim60.status)

CROSSINGS := fast_hot,slow_hbt_fast_passives,fast_hbt_slow_passives
CROSSING_BENCHES := stability startup dac ac trim envelope_samples system

crossings: all
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do \
	  signoff sim crossings/pa60_crossings.toml $$b --corner $(CROSSINGS) -j 2 --out build/crossings/$$b \
	    > build/crossings/$$b.log 2>&1 || echo "$$b failed at a crossing"; \
	  grep -h "^$$b " build/crossings/$$b.log; \
	done

# the adaptive bench on two chosen mismatch seeds, such as the samples of lowest and highest loop gain
ADAPTIVE_SEEDS ?= 1,2

adaptive_seeds: all
	signoff sim records/pa60_records.toml adaptive --samples 2 -D seeds=$(ADAPTIVE_SEEDS) -j 2 --out build/records/adaptive

# self-heating error of the short RF windows: one 30 ns hold at 6 dBm out at tt
thermal_window: all
	signoff sim records/pa60_records.toml thermal --corner tt --out build/records/thermal

# the output arrays and driver candidate of the records, drawn in a copy of the committed tree
CANDIDATE := build/candidate_arrays

candidate_arrays:
	rm -rf $(CANDIDATE)
	git clone --quiet . $(CANDIDATE)
	cd $(CANDIDATE) && git apply ../../records/candidates/output_arrays.patch && $(MAKE) all \
	  && signoff run signoff/pa60_core.toml

# datasheet plots and results table from the last whole run, after running one if there is none
DATASHEET_RUN ?= build/signoff/pa60
DATASHEET_LABEL ?= the run in $(DATASHEET_RUN) at commit $(shell git describe --always --dirty)

datasheet: all doc/pa60_core.png
	@test -f $(DATASHEET_RUN)/spec/values.csv || $(MAKE) signoff
	python3 doc/make_figures.py $(DATASHEET_RUN) doc/figures --label "$(DATASHEET_LABEL)"
	python3 doc/datasheet_table.py $(DATASHEET_RUN)/spec/values.csv doc/datasheet_rows.rst --label "$(DATASHEET_LABEL)"

.PHONY: all netlists logic layout unit signoff test system trim60 crossings adaptive_seeds thermal_window datasheet \
  candidate_arrays
