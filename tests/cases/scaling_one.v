// One ifvt_inv_1 between two ports, for tests/test_scaling.py
module one (a, y);
  input a;
  output y;
  ifvt_inv_1 u1 (.A(a), .Y(y));
endmodule
