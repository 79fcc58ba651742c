PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := pump_unit clock_driver comparator divider discharge
NETLISTS := $(CELLS:%=build/netlist/%.spice)
FLOW_RESULTS := build/flow/results/ihp-sg13g2/ctrl/base
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RANGE ?= act
CORNER ?= tt
TEMP ?= 25
VDD ?=
JOBS ?= 4

.PHONY: all netlist flow logic sim test unit signoff mc crossings layout pex model records datasheet decision clean

all: netlist

netlist: $(NETLISTS) build/netlist/ctrl.spice

# xschem comments out the top cell's .subckt and .ends, so they are restored for plain ngspice
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*; see build/netlist/$*.log"; exit 1; }
	sed -i -e 's/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# the controller through the OpenROAD flow, and its routed netlist as kit cells
flow: build/netlist/ctrl.spice

$(FLOW_RESULTS)/6_final.v: rtl/ctrl.sv flow/ctrl/config.mk flow/ctrl/ctrl.sdc flow/ctrl/tracks.tcl flow/ctrl/fastroute.tcl flow/ctrl/fill.tcl flow/ctrl/clock.tcl scripts/flow.tcl
	tclsh scripts/flow.tcl run

build/netlist/ctrl.spice: $(FLOW_RESULTS)/6_final.v scripts/flow_spice.tcl
	tclsh scripts/flow_spice.tcl

doc/ctrl_layout.png: $(FLOW_RESULTS)/6_final.v scripts/flow_png.tcl
	tclsh scripts/flow_png.tcl

logic:
	tclsh scripts/logic.tcl build/logic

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

# fits at every corner from the extraction, then the model and the transistors through a start-up
model: netlist layout
	tclsh scripts/model.tcl all $(JOBS)

# the decision bench on the extracted comparator and the sampling flop, outside CI
decision: netlist layout
	tclsh scripts/decision.tcl

# the model's long records, outside CI
records:
	tclsh scripts/model.tcl records

datasheet:
	tclsh scripts/datasheet.tcl

clean:
	rm -rf build
