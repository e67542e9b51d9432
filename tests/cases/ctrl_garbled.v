// ============================================================================
// ctrl_garbled.v   Gate netlist with a lost comma between pins
// ============================================================================

module tiny(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(a)
    .Y(y)
  );
endmodule
