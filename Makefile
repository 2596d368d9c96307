PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= ihp-sg13g2
PYTHON_EXE ?= python3
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DELETE_ON_ERROR:

.PHONY: all netlists logic layout extracted picture test signoff chain clean

all: netlists logic layout extracted

netlists:
	@$(MAKE) --no-print-directory $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and fails when many start at once
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@

# the drawn core's schematic: its leaves with their subcircuit lines restored, and the levels above them
build/netlist/core.spice: build/netlist/pump_stage.spice build/netlist/limiter.spice build/netlist/rail_cap.spice spice/multiplier.spice spice/core.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/%,$^) > $@
	grep -hv '^\*' spice/multiplier.spice spice/core.spice >> $@

layout: build/layout/core.gds build/netlist/core.spice

build/layout/core.gds: layout/core.tcl layout/rhigh_layers.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl > build/layout/magic.log
	@test -s $@ || (tail build/layout/magic.log; exit 1)
	$(PYTHON_EXE) layout/rhigh_layers.py $@

# the core as the benches simulate it: Magic's extraction through signoff, parallel fingers merged
extracted: build/layout/core_extracted.spice

build/layout/core_extracted.spice: build/layout/core.gds build/netlist/core.spice tools/merge_fingers.py
	signoff extract -D merged= --out build/extract signoff/core.toml core
	python3 tools/merge_fingers.py build/extracted/core.spice $@

# the committed picture of the core's layout, redrawn after a layout change
picture: build/layout/core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/core_layout.png

logic: build/netlist/por_sync.spice build/logic/por_sync.vvp

build/netlist/por_sync.spice: rtl/por_sync.sv tools/synth.tcl tools/verilog_to_spice.py
	@mkdir -p build/logic build/netlist
	TMPDIR=/tmp yosys -q -c tools/synth.tcl
	python3 tools/verilog_to_spice.py build/logic/por_sync.v por_sync > $@

# por_sync as the slow transients run it, through ngspice's d_cosim
build/logic/por_sync.vvp: rtl/por_sync.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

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
