// Inverter chains for synthesis
//
// Four chains of 3 to 6 inverters, and off-path inverters that give some
// nets a fanout of 2 to 4, which the Yosys check maps to each corner library.
// Synthesis folds ~~x to x even across (* keep *) nets, so each inverter sits
// in its own kept module and every net between inverters is kept as well.
(* keep_hierarchy *)
module inverter (input a, output y);
  assign y = ~a;
endmodule

module chain_behav (
  input in_a, in_b, in_c, in_d,
  output out_a, out_b, out_c, out_d,
  output side_a1, side_a2, side_a3,
  output side_b1, side_b2, side_b3, side_b4,
  output side_c1, side_c2, side_c3,
  output side_d1, side_d2, side_d3, side_d4
);
  (* keep *) wire a1, a2, a3;
  (* keep *) wire b1, b2, b3, b4;
  (* keep *) wire c1, c2;
  (* keep *) wire d1, d2, d3, d4, d5;

  // Chain a: 4 inverters, 3 off-path
  inverter ua1 (.a(in_a), .y(a1));
  inverter ua2 (.a(a1), .y(a2));
  inverter ua3 (.a(a2), .y(a3));
  inverter ua4 (.a(a3), .y(out_a));
  inverter sa1 (.a(a1), .y(side_a1));
  inverter sa2 (.a(a2), .y(side_a2));
  inverter sa3 (.a(a2), .y(side_a3));

  // Chain b: 5 inverters, 4 off-path
  inverter ub1 (.a(in_b), .y(b1));
  inverter ub2 (.a(b1), .y(b2));
  inverter ub3 (.a(b2), .y(b3));
  inverter ub4 (.a(b3), .y(b4));
  inverter ub5 (.a(b4), .y(out_b));
  inverter sb1 (.a(b1), .y(side_b1));
  inverter sb2 (.a(b1), .y(side_b2));
  inverter sb3 (.a(b1), .y(side_b3));
  inverter sb4 (.a(b3), .y(side_b4));

  // Chain c: 3 inverters, 3 off-path
  inverter uc1 (.a(in_c), .y(c1));
  inverter uc2 (.a(c1), .y(c2));
  inverter uc3 (.a(c2), .y(out_c));
  inverter sc1 (.a(c1), .y(side_c1));
  inverter sc2 (.a(c1), .y(side_c2));
  inverter sc3 (.a(c1), .y(side_c3));

  // Chain d: 6 inverters, 4 off-path
  inverter ud1 (.a(in_d), .y(d1));
  inverter ud2 (.a(d1), .y(d2));
  inverter ud3 (.a(d2), .y(d3));
  inverter ud4 (.a(d3), .y(d4));
  inverter ud5 (.a(d4), .y(d5));
  inverter ud6 (.a(d5), .y(out_d));
  inverter sd1 (.a(d2), .y(side_d1));
  inverter sd2 (.a(d2), .y(side_d2));
  inverter sd3 (.a(d4), .y(side_d3));
  inverter sd4 (.a(d5), .y(side_d4));
endmodule
