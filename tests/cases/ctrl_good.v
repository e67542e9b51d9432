// ============================================================================
// ctrl_good.v   Gate netlist with a known SPICE answer
// ============================================================================

module tiny(clk, rst_n, d, sel, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  input sel;
  wire sel;
  output q;
  wire q;
  output [0:1] y;
  wire [0:1] y;
  wire _0_;
  wire \state$next ;

  // Pins out of kit order on purpose
  sky130_fd_sc_hd__mux2_1 _1_ (
    .S(sel),
    .X(_0_),
    .A1(d[1]),
    .A0(d[0])
  );
  (* keep *)
  sky130_fd_sc_hd__dfrtp_1 \flop.q  (
    .Q(\state$next ),
    .RESET_B(rst_n),
    .D(_0_),
    .CLK(clk)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(\state$next ),
    .Y(y[0])
  );
  sky130_fd_sc_hd__buf_1 _3_ (
    .A(\state$next ),
    .X(y[1])
  );
  sky130_fd_sc_hd__buf_1 _4_ (.A(\state$next ), .X(q));
endmodule
