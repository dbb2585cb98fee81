// Timed inverter chains
//
// Four paths run from in_<name> to out_<name> through 3 to 6 inverters that
// mix ifvt_inv_1 and ifvt_inv_4. Off-path inverters load some nets to a
// fanout of 2 to 4 and end in their own side_* ports. Only A and Y are
// connected, since OpenSTA ignores the supply pins.
module chain (in_a, in_b, in_c, in_d,
              out_a, out_b, out_c, out_d,
              side_a1, side_a2, side_a3,
              side_b1, side_b2, side_b3, side_b4,
              side_c1, side_c2, side_c3,
              side_d1, side_d2, side_d3, side_d4);
  input in_a, in_b, in_c, in_d;
  output out_a, out_b, out_c, out_d;
  output side_a1, side_a2, side_a3;
  output side_b1, side_b2, side_b3, side_b4;
  output side_c1, side_c2, side_c3;
  output side_d1, side_d2, side_d3, side_d4;
  wire a1, a2, a3;
  wire b1, b2, b3, b4;
  wire c1, c2;
  wire d1, d2, d3, d4, d5;

  // Path a: 4 stages, fanout 2 on a1 and 3 on a2
  ifvt_inv_1 ua1 (.A(in_a), .Y(a1));
  ifvt_inv_4 ua2 (.A(a1), .Y(a2));
  ifvt_inv_1 ua3 (.A(a2), .Y(a3));
  ifvt_inv_4 ua4 (.A(a3), .Y(out_a));
  ifvt_inv_1 sa1 (.A(a1), .Y(side_a1));
  ifvt_inv_4 sa2 (.A(a2), .Y(side_a2));
  ifvt_inv_1 sa3 (.A(a2), .Y(side_a3));

  // Path b: 5 stages, fanout 4 on b1 and 2 on b3
  ifvt_inv_4 ub1 (.A(in_b), .Y(b1));
  ifvt_inv_1 ub2 (.A(b1), .Y(b2));
  ifvt_inv_4 ub3 (.A(b2), .Y(b3));
  ifvt_inv_1 ub4 (.A(b3), .Y(b4));
  ifvt_inv_4 ub5 (.A(b4), .Y(out_b));
  ifvt_inv_4 sb1 (.A(b1), .Y(side_b1));
  ifvt_inv_4 sb2 (.A(b1), .Y(side_b2));
  ifvt_inv_4 sb3 (.A(b1), .Y(side_b3));
  ifvt_inv_1 sb4 (.A(b3), .Y(side_b4));

  // Path c: 3 stages, fanout 4 on c1
  ifvt_inv_1 uc1 (.A(in_c), .Y(c1));
  ifvt_inv_1 uc2 (.A(c1), .Y(c2));
  ifvt_inv_4 uc3 (.A(c2), .Y(out_c));
  ifvt_inv_4 sc1 (.A(c1), .Y(side_c1));
  ifvt_inv_4 sc2 (.A(c1), .Y(side_c2));
  ifvt_inv_1 sc3 (.A(c1), .Y(side_c3));

  // Path d: 6 stages, fanout 3 on d2 and 2 on d4 and d5
  ifvt_inv_4 ud1 (.A(in_d), .Y(d1));
  ifvt_inv_1 ud2 (.A(d1), .Y(d2));
  ifvt_inv_1 ud3 (.A(d2), .Y(d3));
  ifvt_inv_4 ud4 (.A(d3), .Y(d4));
  ifvt_inv_1 ud5 (.A(d4), .Y(d5));
  ifvt_inv_4 ud6 (.A(d5), .Y(out_d));
  ifvt_inv_4 sd1 (.A(d2), .Y(side_d1));
  ifvt_inv_1 sd2 (.A(d2), .Y(side_d2));
  ifvt_inv_4 sd3 (.A(d4), .Y(side_d3));
  ifvt_inv_1 sd4 (.A(d5), .Y(side_d4));
endmodule
