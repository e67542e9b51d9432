# ----------------------------------------------------------------------------
# Makefile   Build, simulate and sign off CSA-100
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

BUILD     := build
VENV      := $(BUILD)/venv
PYTHON    := $(VENV)/bin/python3
INSTALLED := $(VENV)/installed
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS     := csa_pair csa_degen csa_tia csa_sf csa_cmfb csa_bias csa_dac
NETLISTS  := $(CELLS:%=$(BUILD)/xschem/%.spice)
DRAWN     := $(basename $(notdir $(wildcard layout/csa_*.tcl)))
LAYOUTS   := $(DRAWN:%=$(BUILD)/layout/%.gds)
FLOW_GDS  := $(BUILD)/flow/results/sky130hd/csa_ctrl/base/6_final.gds
COPIED    := csa_pair csa_degen
DEVICES   := $(COPIED:%=$(BUILD)/benches/%_devices.spice)

.PHONY: all netlists devices layout views datasheet deps test check-tools unit signoff top flow \
        offset100 crossings clean

all: netlists devices ctrl layout

include mk/ctrl.mk

# ============================================================================
# Leaf cells
# ============================================================================
# xschem fails at random when many start at once without a private undo
# store, so each run keeps its undo history in memory.

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch | $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(BUILD)/xschem -N $*.spice $<
	test -s $@

$(BUILD)/xschem $(BUILD)/benches $(BUILD)/layout $(HOME)/.xschem:
	mkdir -p $@

# Bare copies of schematic devices for the cell benches of csa_pair and
# csa_degen, so that a resize reaches them
devices: $(DEVICES)

$(BUILD)/benches/%_devices.spice: $(BUILD)/xschem/%.spice scripts/bench_devices.py \
                                  | $(BUILD)/benches $(INSTALLED)
	$(PYTHON) scripts/bench_devices.py $< -o $@

# ============================================================================
# Drawn cells
# ============================================================================
# Each script draws one cell in Magic and writes CELL.gds in the folder that
# it runs in. Magic's save renames a cell to the path it is given, so the
# scripts run inside build/layout and save under the bare cell name.

layout: $(LAYOUTS)

# Pictures of the drawn cells for the datasheet, committed with their script.
# KLayout's Python module is installed only here, because nothing else uses it.
views: $(LAYOUTS) $(FLOW_GDS) | $(INSTALLED)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-views.txt
	for cell in $(DRAWN); do \
	    $(PYTHON) scripts/layout_png.py $(BUILD)/layout/$$cell.gds doc/figures/$$cell.png || exit 1; \
	done
	$(PYTHON) scripts/layout_png.py $(FLOW_GDS) doc/figures/csa_ctrl.png

$(BUILD)/layout/%.gds: layout/%.tcl layout/procs.tcl | $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../$< > $*.log 2>&1 < /dev/null
	test -s $@

# ============================================================================
# Python packages
# ============================================================================
# Debian's own python3 refuses pip installs, so the packages go into a
# virtual environment under build/, and every Python step of the Makefile
# and of the sign-off configurations runs its interpreter.

deps: $(INSTALLED)

$(INSTALLED): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ============================================================================
# Tests and sign-off
# ============================================================================
# signoff ends OPEN while rows stand on signoff/pending, and exits 0 then.

TOOLS := xschem ngspice yosys iverilog vvp magic openroad klayout signoff python3

check-tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

unit: deps all
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: deps all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: check-tools unit signoff

# ============================================================================
# Main job: the whole amplifier at tt
# ============================================================================

top: deps all
	signoff sim signoff/csa.toml top --corner tt
	signoff sim signoff/csa.toml ac --corner tt

# ============================================================================
# Control logic, placed and routed
# ============================================================================
# The stock OpenROAD flow under FLOW_HOME writes only to build/flow, where the
# routed GDS, the reports and each corner's timing log stay.

flow: deps
	$(PYTHON) -m measure.flow

$(FLOW_GDS): rtl/csa_ctrl.sv flow/config.mk flow/csa_ctrl.sdc | $(INSTALLED)
	$(PYTHON) -m measure.flow

# ============================================================================
# Longer runs outside CI
# ============================================================================
# The locked offset rows take 30 samples. A 30-sample sigma scatters by about
# 13%, so the margin is judged on 100 samples of the same bench.

offset100: deps all
	signoff sim signoff/csa.toml offset --corner tt --samples 100

# Each block's shortest bench at the corners that cross the locked ones, one
# bench at one corner at a time. The lines that each run prints are kept in
# build/crossings.

CROSSINGS        := signoff/csa_crossings.toml
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_rclow_cold ss_rclow_hot ff_rchigh_cold \
                    ff_rchigh_hot sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := ac tia bias startup top

crossings: deps all
	mkdir -p $(BUILD)/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner > $(BUILD)/crossings/$$bench-$$corner.log 2>&1; \
	    grep -E "^($$bench|row) " $(BUILD)/crossings/$$bench-$$corner.log; \
	done; done

# Typical curves and the characteristics table of the datasheet, from the
# last whole run of signoff/csa.toml, which RUN names in the outputs.

RUN ?= $(error name the run, for example RUN='signoff run signoff/csa.toml at abc1234')

datasheet: deps
	$(PYTHON) scripts/datasheet.py --run $(BUILD)/signoff/csa --name "$(RUN)" --out doc

# The virtual environment stays, because CI installs it ahead of make clean.
clean:
	rm -rf $(filter-out $(VENV),$(wildcard $(BUILD)/*))
