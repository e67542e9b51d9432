* ============================================================================
* ctrl_good.spice   Expected subcircuit of ctrl_good.v
* ============================================================================

.subckt tiny vdd vss clk rst_n d_1 d_0 sel q y_0 y_1
X_1_ d_0 d_1 sel vss vss vdd vdd _0_ sky130_fd_sc_hd__mux2_1
Xflop_q clk _0_ rst_n vss vss vdd vdd state_next sky130_fd_sc_hd__dfrtp_1
X_2_ state_next vss vss vdd vdd y_0 sky130_fd_sc_hd__inv_1
X_3_ state_next vss vss vdd vdd y_1 sky130_fd_sc_hd__buf_1
X_4_ state_next vss vss vdd vdd q sky130_fd_sc_hd__buf_1
.ends tiny
