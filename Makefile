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

TRIM60_JOBS ?= 2
TRIM60 := signoff sim signoff/pa60.toml trim --corner tt,slow_cold,fast_cold --samples 60 -j $(TRIM60_JOBS) --out build/trim60

# the table is written whatever the run's status, so failed samples are recorded too
trim60: all
	@mkdir -p build
	$(TRIM60) > build/trim60.log 2>&1; echo $$? > build/trim60.status
	python3 benches/trim60_table.py build/trim60 doc/trim60.rst --command "$(TRIM60)" --status $$(cat build/trim60.status)

.PHONY: all netlists logic unit signoff test system trim60
