* ----------------------------------------------------------------------------
* csa.spice   Current-sense amplifier with its control logic
* ----------------------------------------------------------------------------
* csa_ctrl is the synthesised netlist of rtl/csa_ctrl.sv on the kit's cells
* (make ctrl writes build/ctrl/csa_ctrl.spice).

.include csa_core.spice
.include ../build/ctrl/csa_ctrl.spice

.subckt csa vdd vss inp inn outp outn range_req clk cycle_start rst_n
+ trim20_5 trim20_4 trim20_3 trim20_2 trim20_1 trim20_0
+ trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 range_act

xcore vdd vss inp inn outp outn rng5 rng5_b trim_5 trim_4 trim_3 trim_2 trim_1 trim_0  csa_core

xctrl vdd vss clk rst_n range_req cycle_start
+ trim20_5 trim20_4 trim20_3 trim20_2 trim20_1 trim20_0
+ trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ rng5 rng5_b range_act trim_5 trim_4 trim_3 trim_2 trim_1 trim_0  csa_ctrl

* control wires across the core
cw_rng5   rng5   vss  20f
cw_rng5_b rng5_b vss  20f

.ends csa
