PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= typical
PYTHON ?= python3

.PHONY: all netlist sim loop test check clean
all: netlist

netlist: $(NETLISTS)

# xschem needs its user folder, and runs started together need the memory undo
build/xschem/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

# one bench at one corner: make sim B=benches/vco_tb.sp CORNER=typical
sim: netlist
	scripts/sim $(B) $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
