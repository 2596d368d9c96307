PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
GENERATED := $(filter-out xschem,$(basename $(notdir $(wildcard tools/schematics/*.py))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DELETE_ON_ERROR:

.PHONY: all schematics netlists logic test signoff chain clean

all: schematics netlists logic

# the schematics that scripts write are written again, so a stale one shows in git diff
schematics:
	@for cell in $(GENERATED); do python3 tools/schematics/$$cell.py cells/$$cell.sch || exit 1; done

netlists: schematics
	@$(MAKE) --no-print-directory $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and fails when many start at once
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@

logic: build/netlist/por_sync.spice

build/netlist/por_sync.spice: rtl/por_sync.sv tools/synth.tcl tools/verilog_to_spice.py
	@mkdir -p build/logic build/netlist
	TMPDIR=/tmp yosys -q -c tools/synth.tcl
	python3 tools/verilog_to_spice.py build/logic/por_sync.v por_sync > $@

build/setup.done: requirements.txt
	@mkdir -p build
	python3 -m pip install -q -r requirements.txt
	@touch $@

test: build/setup.done all
	python3 -m pytest -q tests

signoff: build/setup.done all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

chain: build/setup.done all
	signoff sim signoff/tagsupply.toml chain --corner tt --schematic

clean:
	rm -rf build
