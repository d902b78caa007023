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

# a command bench outside signoff, with the variables that signoff gives it
RUN = build/work/$(1)-$(CORNER)
define command_bench
	@mkdir -p $(call RUN,$(1))
	scripts/corner_header $(CORNER) > $(call RUN,$(1))/header.spice
	cat $(NETLISTS) > $(call RUN,$(1))/netlist.spice
	SIGNOFF_HEADER=$(CURDIR)/$(call RUN,$(1))/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(call RUN,$(1))/netlist.spice \
	SIGNOFF_DIR=$(CURDIR)/$(call RUN,$(1)) SIGNOFF_CORNER=$(CORNER) \
	SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $(call RUN,$(1))/header.spice) \
	SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' $(call RUN,$(1))/header.spice) \
	$(PYTHON) benches/$(1).py $(2) > $(call RUN,$(1))/figures.txt; status=$$?; cat $(call RUN,$(1))/figures.txt; exit $$status
endef

.PHONY: vco feedback pump spur loop loop-behavioural tuning deps
vco feedback pump: netlist
	$(call command_bench,$@)

# the spur bench on the schematic's cpfilter, whose figure is named schematic_spur_dbc; sign-off runs it on the
# extraction alone
spur: netlist
	$(call command_bench,spur,--schematic)

# tuning curves of a few bands at the corner: make tuning RUN_NAME=name
RUN_NAME ?= tuning-$(CORNER)
tuning: netlist
	@mkdir -p $(call RUN,tuning)
	scripts/corner_header $(CORNER) > $(call RUN,tuning)/header.spice
	SIGNOFF_HEADER=$(CURDIR)/$(call RUN,tuning)/header.spice SIGNOFF_NETLIST="$(abspath $(NETLISTS))" \
	SIGNOFF_DIR=$(CURDIR)/$(call RUN,tuning) SIGNOFF_CORNER=$(CORNER) \
	SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $(call RUN,tuning)/header.spice) \
	$(PYTHON) scripts/plot_tuning.py doc/plots/tuning_$(CORNER).png $(RUN_NAME)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

# the typical lock run on transistors and its plot; LOOP_ARGS="--jobs 2" caps the bench at two ngspice runs
LOOP_ARGS ?=
loop: netlist
	$(call command_bench,loop,--whole-deck $(LOOP_ARGS))
	$(PYTHON) scripts/plot_lock.py $(call RUN,loop) doc/plots/lock_transient.png

# the same run with stand-ins for the cells named in BEHAVIOURAL (development only)
BEHAVIOURAL ?= bias,ldo,vco,prescaler,counters,pfd,cpfilter,gmcosc,div2,outbuf,refdiv2,fbdiv4
loop-behavioural: netlist
	$(call command_bench,loop,--behavioural $(BEHAVIOURAL))

test:
	$(PYTHON) -m pytest -q tests

# each block's shortest sizing bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: netlist
	scripts/crossings

.PHONY: model gain-table phase-noise-plot
# the loop model bench at one corner, outside signoff; MODEL_ARGS=--jitter-schematic makes the jitter
# estimate on the schematic's cpfilter (slow only), and phase-noise-plot draws it from that run
MODEL_ARGS ?=
model: netlist
	$(call command_bench,model,$(MODEL_ARGS))

PHASE_NOISE_RUN ?= build/work/model-slow
phase-noise-plot:
	$(PYTHON) scripts/plot_phase_noise.py $(PHASE_NOISE_RUN) doc/plots/phase_noise_slow.png

# renews model/gain_typical.csv, model/zero_typical.csv, rtl/gain_table.svh and rtl/zclk_target.svh from a typical
# run of the model bench; run make logic-params after it
gain-table: CORNER = typical
gain-table: netlist
	$(call command_bench,model,--update-table)

.PHONY: logic lint logic-params
# the logic bench outside signoff
logic:
	@mkdir -p build/logic/run
	SIGNOFF_DIR=$(CURDIR)/build/logic/run $(PYTHON) benches/logic.py

# the logic's stock OpenROAD flow into build/flow and its figures, outside signoff
.PHONY: flow
flow:
	@mkdir -p build/flow-bench
	SIGNOFF_DIR=$(CURDIR)/build/flow-bench $(PYTHON) benches/flow.py

# verilator -Wall, and no latch in the generic synthesis
lint:
	$(PYTHON) tb/lint.py build/logic/lint

# parameter files of the logic bench
logic-params:
	$(PYTHON) tb/write_params.py

# tests, then the whole sign-off of every configuration. Sign-off starts bench points in the order of the locked
# rows, which would leave the loop bench's chains of model, settling run and transistor run behind most of the 53
# points, so a slot for every point lets all of them start at once. Every ngspice run then waits for a slot of the
# machine's simulator pool (sim/cores.py), 8 runs at once and 4 more for the lock chains, served by nice level: the
# loop bench, the model's measurement and the logic at 0, the regulator, the spur and the flow at 10, the pump and
# the model's near-lock and jitter decks at 15 and the other block benches at 19
SIGNOFF_JOBS ?= 56
check: netlist test layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run -j $(SIGNOFF_JOBS) $$config || exit 1 ;; esac; done

clean:
	rm -rf build

# the drawn filter: Magic places and wires the kit's generated devices, and EXTBlock is added over the resistors
.PHONY: layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
layout: build/layout/cpfilter.gds build/layout/cpfilter_extracted.spice

build/layout/cpfilter.gds: layout/cpfilter.tcl layout/extblock.py build/xschem/cpfilter.spice
	@rm -rf $(@D)/cells && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cpfilter.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^Error\|^Tcl error\|Unrecognized' $(@D)/magic.log && { grep '^Error\|^Tcl error\|Unrecognized' $(@D)/magic.log; rm -f $@; exit 1; } || true
	$(PYTHON_KLAYOUT) layout/extblock.py $@ cpfilter

# the netlist that the loop benches simulate: sign-off's own extraction of the drawn filter, fingers merged
build/layout/cpfilter_extracted.spice: build/layout/cpfilter.gds layout/merge_parallel.py
	signoff extract signoff/cpfilter.toml cpfilter
	$(PYTHON) layout/merge_parallel.py build/extracted/cpfilter.spice $@

# doc/plots/cpfilter_layout.png from the drawn filter
.PHONY: layout-plot
layout-plot: build/layout/cpfilter.gds
	$(PYTHON_KLAYOUT) scripts/plot_layout.py $< doc/plots/cpfilter_layout.png
