# ============================================================================
# ctrl.mk   Synthesis and SPICE netlist of csa_ctrl
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
export PDK_ROOT PDK

CTRL_BUILD   := build/ctrl
CTRL_HD      := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY := $(CTRL_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS   := $(CTRL_HD)/spice/sky130_fd_sc_hd.spice
CTRL_PORTS   := vdd vss clk rst_n range_req cycle_start \
                trim20_5 trim20_4 trim20_3 trim20_2 trim20_1 trim20_0 \
                trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 \
                rng5 rng5_b range_act \
                trim_5 trim_4 trim_3 trim_2 trim_1 trim_0

.PHONY: ctrl

ctrl: $(CTRL_BUILD)/csa_ctrl.v $(CTRL_BUILD)/csa_ctrl.spice

# ============================================================================
# Gate netlist
# ============================================================================
# TMPDIR is set because abc keeps its scratch files there.

$(CTRL_BUILD)/csa_ctrl.v: rtl/csa_ctrl.sv scripts/synth_ctrl.tcl mk/ctrl.mk \
                          $(CTRL_LIBERTY) | $(CTRL_BUILD)
	rm -f $@.tmp
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/synth.log \
	    -p 'tcl scripts/synth_ctrl.tcl $< $(CTRL_LIBERTY) $@.tmp'
	test -s $@.tmp
	mv $@.tmp $@

# ============================================================================
# SPICE netlist
# ============================================================================

$(CTRL_BUILD)/csa_ctrl.spice: $(CTRL_BUILD)/csa_ctrl.v scripts/netlist_ctrl.py \
                              mk/ctrl.mk $(CTRL_CELLS) | $(INSTALLED)
	$(PYTHON) scripts/netlist_ctrl.py --cells $(CTRL_CELLS) \
	    --ports '$(strip $(CTRL_PORTS))' -o $@ $<

$(CTRL_BUILD):
	mkdir -p $@
