// A tied NAND3 driving an inverter, for the slew check
//
// Pins A and C of the NAND3 are tied high, so only the arc from B may set
// the slew on net n1 that the inverter sees.
module chain (in_x, out_x);
  input in_x;
  output out_x;
  wire n1;
  ifvt_nand3_1 ux1 (.A(1'b1), .B(in_x), .C(1'b1), .Y(n1));
  ifvt_inv_1 ux2 (.A(n1), .Y(out_x));
endmodule
