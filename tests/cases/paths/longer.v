// Two paths of unequal length into one NOR2, for the worst-path selection
//
// Port p reaches u9 pin A through three inverters, port q reaches pin B
// directly. The test swaps the two pins to check either order.
module longer (p, q, y);
  input p;
  input q;
  output y;
  wire n1;
  wire n2;
  wire n3;
  ifvt_inv_1 u1 (.A(p), .Y(n1));
  ifvt_inv_1 u2 (.A(n1), .Y(n2));
  ifvt_inv_1 u3 (.A(n2), .Y(n3));
  ifvt_nor2_1 u9 (.A(n3), .B(q), .Y(y));
endmodule
