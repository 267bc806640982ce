PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlists logic

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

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

CROSSINGS := fast_hot,slow_hbt_fast_passives,fast_hbt_slow_passives
CROSSING_BENCHES := stability startup dac ac trim envelope_samples system

crossings: all
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do \
	  signoff sim crossings/pa60_crossings.toml $$b --corner $(CROSSINGS) -j 2 --out build/crossings/$$b \
	    > build/crossings/$$b.log 2>&1 || echo "$$b failed at a crossing"; \
	  grep -h "^$$b " build/crossings/$$b.log; \
	done

.PHONY: all netlists logic unit signoff test system crossings
