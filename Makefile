# ----------------------------------------------------------------------------
# Makefile   Build, simulate and sign off CSA-100
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

BUILD    := build
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := csa_pair csa_degen csa_tia csa_sf csa_cmfb csa_bias csa_dac
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists deps test check-tools unit signoff top clean

all: netlists ctrl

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

$(BUILD)/xschem $(HOME)/.xschem:
	mkdir -p $@

# ============================================================================
# Tests and sign-off
# ============================================================================
# signoff ends OPEN while rows stand on signoff/pending, and exits 0 then.

TOOLS    := xschem ngspice yosys iverilog signoff python3
PACKAGES := pytest==8.3.4 numpy>=1.24

deps:
	python3 -m pip install --quiet --disable-pip-version-check $(PACKAGES:%='%')

check-tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

unit: deps all
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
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

clean:
	rm -rf $(BUILD)
