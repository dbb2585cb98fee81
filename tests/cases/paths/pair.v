// Two inverters in a row for the second measurement of a path delay
//
// Port in_x drives u1, whose output drives u2 and an off-path u3, so the
// inner net carries two gate inputs. Written as Yosys writes a mapped
// netlist: vector-free ports, one named connection a line.
module pair(in_x, out_x, out_y);
  input in_x;
  output out_x;
  output out_y;
  wire n0;
  ifvt_inv_1 u1 (
    .A(in_x),
    .Y(n0)
  );
  ifvt_inv_1 u2 (
    .A(n0),
    .Y(out_x)
  );
  ifvt_inv_1 u3 (
    .A(n0),
    .Y(out_y)
  );
endmodule
