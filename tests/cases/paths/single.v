// One inverter for the table check
//
// A single ifvt_inv_1 from port in_x to port out_x, which sta/paths.tcl
// times for both output edges.
module single (in_x, out_x);
  input in_x;
  output out_x;
  ifvt_inv_1 ux1 (.A(in_x), .Y(out_x));
endmodule
