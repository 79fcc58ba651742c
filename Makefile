PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := pump_unit clock_driver comparator divider discharge
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RANGE ?= act
CORNER ?= tt
TEMP ?= 25
VDD ?=
JOBS ?= 4

.PHONY: all netlist sim test unit signoff mc crossings layout pex model datasheet clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends, so they are restored for plain ngspice
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*; see build/netlist/$*.log"; exit 1; }
	sed -i -e 's/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

sim: netlist
	tclsh scripts/sim.tcl sim $(RANGE) $(CORNER) $(TEMP) $(VDD)

pex: netlist layout
	tclsh scripts/sim.tcl pex $(RANGE) $(CORNER) $(TEMP) $(VDD)

unit:
	tclsh tests/all.tcl

test: netlist unit signoff

signoff: netlist layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

mc: netlist
	tclsh scripts/mc.tcl $(JOBS)

crossings: netlist
	tclsh scripts/crossings.tcl $(JOBS)

layout: build/layout/pump_array.gds build/layout/comparator.gds

# magic carries on after a script error, so the old GDS goes first and must be written again
build/layout/pump_array.gds: layout/pump_array.tcl layout/pump_unit.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_array.tcl </dev/null >build/layout/pump_array.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for pump_array; see build/layout/pump_array.log"; exit 1; }

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $@ </dev/null >build/layout/comparator.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for comparator; see build/layout/comparator.log"; exit 1; }

model datasheet:
	@echo "make $@: not built yet"; exit 1

clean:
	rm -rf build
