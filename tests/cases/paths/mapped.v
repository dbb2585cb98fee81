/* Hand-made netlist in the form Yosys writes, for the reader and the vector search */

// Path a[0] to y runs through u1 (inverter), u2 (NOR2 pin B) and u3 (AOI22
// pin A1); s[1:0] and t drive the side inputs directly. Net n0 also feeds
// u4, whose output z reconverges nowhere. u5 and u6 make z2 constant 0:
// z2 = NOR2(a[1], ~a[1]), a false path from a[1].
module mapped(a, s, t, y, z, z2);
  input [1:0] a;
  input [1:0] s;
  input t;
  output y;
  output z;
  output z2;
  wire n0;
  wire n1;
  wire n2;
  ifvt_inv_1 u1 (
    .A(a[0]),
    .Y(n0)
  );
  ifvt_nor2_1 u2 (
    .A(t),
    .B(n0),
    .Y(n1)
  );
  ifvt_aoi22_1 u3 (
    .A1(n1),
    .A2(s[1]),
    .B1(s[0]),
    .B2(t),
    .Y(y)
  );
  ifvt_inv_4 u4 (
    .A(n0),
    .Y(z)
  );
  ifvt_inv_1 u5 (
    .A(a[1]),
    .Y(n2)
  );
  ifvt_nor2_1 u6 (
    .A(a[1]),
    .B(n2),
    .Y(z2)
  );
endmodule
