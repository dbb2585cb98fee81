// Forty inputs, of which the path from d[0] to y needs three
//
// d[0] reaches y through u1 (inverter), u2 (NOR2 pin A, side d[1]) and u3
// (NAND3 pin B, sides d[2] and the inverse of d[1]). u5 reads the path's
// net n2 outside y's cone. Inputs d[3] to d[39] feed a chain of NOR2
// gates into z, so an exhaustive search would try 2^39 vectors.
module wide (d, y, w, z);
  input [39:0] d;
  output y;
  output w;
  output z;
  wire n1, n2, n3;
  wire t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14;
  wire t15, t16, t17, t18, t19, t20, t21, t22, t23, t24, t25, t26;
  wire t27, t28, t29, t30, t31, t32, t33, t34, t35, t36, t37, t38;
  ifvt_inv_1 u1 (.A(d[0]), .Y(n1));
  ifvt_nor2_1 u2 (.A(n1), .B(d[1]), .Y(n2));
  ifvt_nand3_1 u3 (.A(d[2]), .B(n2), .C(n3), .Y(y));
  ifvt_inv_1 u4 (.A(d[1]), .Y(n3));
  ifvt_nor2_1 u5 (.A(n2), .B(d[5]), .Y(w));
  ifvt_inv_1 c3 (.A(d[3]), .Y(t3));
  ifvt_nor2_1 c4 (.A(t3), .B(d[4]), .Y(t4));
  ifvt_nor2_1 c5 (.A(t4), .B(d[5]), .Y(t5));
  ifvt_nor2_1 c6 (.A(t5), .B(d[6]), .Y(t6));
  ifvt_nor2_1 c7 (.A(t6), .B(d[7]), .Y(t7));
  ifvt_nor2_1 c8 (.A(t7), .B(d[8]), .Y(t8));
  ifvt_nor2_1 c9 (.A(t8), .B(d[9]), .Y(t9));
  ifvt_nor2_1 c10 (.A(t9), .B(d[10]), .Y(t10));
  ifvt_nor2_1 c11 (.A(t10), .B(d[11]), .Y(t11));
  ifvt_nor2_1 c12 (.A(t11), .B(d[12]), .Y(t12));
  ifvt_nor2_1 c13 (.A(t12), .B(d[13]), .Y(t13));
  ifvt_nor2_1 c14 (.A(t13), .B(d[14]), .Y(t14));
  ifvt_nor2_1 c15 (.A(t14), .B(d[15]), .Y(t15));
  ifvt_nor2_1 c16 (.A(t15), .B(d[16]), .Y(t16));
  ifvt_nor2_1 c17 (.A(t16), .B(d[17]), .Y(t17));
  ifvt_nor2_1 c18 (.A(t17), .B(d[18]), .Y(t18));
  ifvt_nor2_1 c19 (.A(t18), .B(d[19]), .Y(t19));
  ifvt_nor2_1 c20 (.A(t19), .B(d[20]), .Y(t20));
  ifvt_nor2_1 c21 (.A(t20), .B(d[21]), .Y(t21));
  ifvt_nor2_1 c22 (.A(t21), .B(d[22]), .Y(t22));
  ifvt_nor2_1 c23 (.A(t22), .B(d[23]), .Y(t23));
  ifvt_nor2_1 c24 (.A(t23), .B(d[24]), .Y(t24));
  ifvt_nor2_1 c25 (.A(t24), .B(d[25]), .Y(t25));
  ifvt_nor2_1 c26 (.A(t25), .B(d[26]), .Y(t26));
  ifvt_nor2_1 c27 (.A(t26), .B(d[27]), .Y(t27));
  ifvt_nor2_1 c28 (.A(t27), .B(d[28]), .Y(t28));
  ifvt_nor2_1 c29 (.A(t28), .B(d[29]), .Y(t29));
  ifvt_nor2_1 c30 (.A(t29), .B(d[30]), .Y(t30));
  ifvt_nor2_1 c31 (.A(t30), .B(d[31]), .Y(t31));
  ifvt_nor2_1 c32 (.A(t31), .B(d[32]), .Y(t32));
  ifvt_nor2_1 c33 (.A(t32), .B(d[33]), .Y(t33));
  ifvt_nor2_1 c34 (.A(t33), .B(d[34]), .Y(t34));
  ifvt_nor2_1 c35 (.A(t34), .B(d[35]), .Y(t35));
  ifvt_nor2_1 c36 (.A(t35), .B(d[36]), .Y(t36));
  ifvt_nor2_1 c37 (.A(t36), .B(d[37]), .Y(t37));
  ifvt_nor2_1 c38 (.A(t37), .B(d[38]), .Y(t38));
  ifvt_nor2_1 c39 (.A(t38), .B(d[39]), .Y(z));
endmodule
