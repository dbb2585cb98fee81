// Timed paths through every cell
//
// Five paths run from in_<name> to out_<name> through 3 to 6 stages that mix
// ifvt_inv_1, ifvt_inv_4, ifvt_nand3_1, ifvt_nor2_1 and ifvt_aoi22_1, and
// together time every input pin of the three multi-input cells. Off-path
// gates of every cell load some inner nets to a fanout of 2 to 4 and end in
// their own side_* ports. Every input but one of a gate is tied to 1'b1 or
// 1'b0 at a level that sensitises the arc from the one left (the ties of an
// AOI22 pick one of its three sensitising states). Tie with constants, not
// with inputs held by set_case_analysis: OpenSTA 3.1 still carries the held
// inputs' transition into the output slew of a gate. Only signal pins are
// connected, since OpenSTA ignores the supply pins.
module chain (in_a, in_b, in_c, in_d, in_e,
              out_a, out_b, out_c, out_d, out_e,
              side_a1, side_a2, side_a3,
              side_b1, side_b2, side_b3, side_b4,
              side_c1, side_c2, side_c3,
              side_d1, side_d2, side_d3, side_d4,
              side_e1, side_e2, side_e3);
  input in_a, in_b, in_c, in_d, in_e;
  output out_a, out_b, out_c, out_d, out_e;
  output side_a1, side_a2, side_a3;
  output side_b1, side_b2, side_b3, side_b4;
  output side_c1, side_c2, side_c3;
  output side_d1, side_d2, side_d3, side_d4;
  output side_e1, side_e2, side_e3;
  wire a1, a2, a3;
  wire b1, b2, b3, b4;
  wire c1, c2;
  wire d1, d2, d3, d4, d5;
  wire e1, e2, e3, e4;

  // Path a: 4 stages through NAND3 A and NOR2 A, fanout 3 on a1 and 2 on a2
  ifvt_inv_1 ua1 (.A(in_a), .Y(a1));
  ifvt_nand3_1 ua2 (.A(a1), .B(1'b1), .C(1'b1), .Y(a2));
  ifvt_inv_4 ua3 (.A(a2), .Y(a3));
  ifvt_nor2_1 ua4 (.A(a3), .B(1'b0), .Y(out_a));
  ifvt_aoi22_1 sa1 (.A1(1'b1), .A2(1'b0), .B1(a1), .B2(1'b1), .Y(side_a1));
  ifvt_inv_4 sa2 (.A(a1), .Y(side_a2));
  ifvt_nor2_1 sa3 (.A(1'b0), .B(a2), .Y(side_a3));

  // Path b: 5 stages through AOI22 A1 and NAND3 B, fanout 4 on b1 and 2 on b3
  ifvt_inv_4 ub1 (.A(in_b), .Y(b1));
  ifvt_aoi22_1 ub2 (.A1(b1), .A2(1'b1), .B1(1'b1), .B2(1'b0), .Y(b2));
  ifvt_inv_1 ub3 (.A(b2), .Y(b3));
  ifvt_nand3_1 ub4 (.A(1'b1), .B(b3), .C(1'b1), .Y(b4));
  ifvt_inv_4 ub5 (.A(b4), .Y(out_b));
  ifvt_nand3_1 sb1 (.A(1'b1), .B(1'b1), .C(b1), .Y(side_b1));
  ifvt_inv_1 sb2 (.A(b1), .Y(side_b2));
  ifvt_nor2_1 sb3 (.A(b1), .B(1'b0), .Y(side_b3));
  ifvt_aoi22_1 sb4 (.A1(1'b1), .A2(b3), .B1(1'b1), .B2(1'b0), .Y(side_b4));

  // Path c: 3 stages through NOR2 B and AOI22 B2, fanout 3 on c1 and 2 on c2
  ifvt_nor2_1 uc1 (.A(1'b0), .B(in_c), .Y(c1));
  ifvt_aoi22_1 uc2 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(c1), .Y(c2));
  ifvt_inv_4 uc3 (.A(c2), .Y(out_c));
  ifvt_inv_4 sc1 (.A(c1), .Y(side_c1));
  ifvt_nand3_1 sc2 (.A(c1), .B(1'b1), .C(1'b1), .Y(side_c2));
  ifvt_inv_1 sc3 (.A(c2), .Y(side_c3));

  // Path d: 6 stages through NAND3 C, AOI22 A2 and NOR2 A, fanout 3 on d2, 2 on d4 and d5
  ifvt_inv_4 ud1 (.A(in_d), .Y(d1));
  ifvt_nand3_1 ud2 (.A(1'b1), .B(1'b1), .C(d1), .Y(d2));
  ifvt_aoi22_1 ud3 (.A1(1'b1), .A2(d2), .B1(1'b1), .B2(1'b0), .Y(d3));
  ifvt_inv_1 ud4 (.A(d3), .Y(d4));
  ifvt_nor2_1 ud5 (.A(d4), .B(1'b0), .Y(d5));
  ifvt_inv_1 ud6 (.A(d5), .Y(out_d));
  ifvt_aoi22_1 sd1 (.A1(d2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .Y(side_d1));
  ifvt_inv_4 sd2 (.A(d2), .Y(side_d2));
  ifvt_nor2_1 sd3 (.A(1'b0), .B(d4), .Y(side_d3));
  ifvt_nand3_1 sd4 (.A(1'b1), .B(d5), .C(1'b1), .Y(side_d4));

  // Path e: 5 stages through AOI22 B1, NOR2 B and NAND3 A, fanout 3 on e1 and 2 on e3
  ifvt_aoi22_1 ue1 (.A1(1'b1), .A2(1'b0), .B1(in_e), .B2(1'b1), .Y(e1));
  ifvt_inv_1 ue2 (.A(e1), .Y(e2));
  ifvt_nor2_1 ue3 (.A(1'b0), .B(e2), .Y(e3));
  ifvt_nand3_1 ue4 (.A(e3), .B(1'b1), .C(1'b1), .Y(e4));
  ifvt_inv_4 ue5 (.A(e4), .Y(out_e));
  ifvt_aoi22_1 se1 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(e1), .Y(side_e1));
  ifvt_nor2_1 se2 (.A(e1), .B(1'b0), .Y(side_e2));
  ifvt_inv_1 se3 (.A(e3), .Y(side_e3));
endmodule
