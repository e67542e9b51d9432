// ============================================================================
// ctrl_unknown_cell.v   Gate netlist naming a cell the kit lacks
// ============================================================================

module tiny(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__frob_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
