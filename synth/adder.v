// Four-bit ripple-carry adder for the timed-path gate
//
// Four full adders in a chain, the carry out of each feeding the next. Each
// full adder is the mirror adder of the textbook: a carry block and a sum
// block that reads the carry back inverted,
//   carry_out = a b + carry_in (a + b)
//   sum       = a b carry_in + ~carry_out (a + b + carry_in).
// The two blocks keep their hierarchy through ABC, which maps each one on
// its own. Mapped flat, the whole adder becomes NOR2 gates and inverters
// only, since ifvt_nor2_1 has the area of ifvt_inv_1; the sum block's
// three-input AND and its AND-OR make ABC take the NAND3 and the AOI22.
(* keep_hierarchy *)
module carry_block (input a, input b, input carry_in, output carry_out);
  assign carry_out = (a & b) | (carry_in & (a | b));
endmodule

(* keep_hierarchy *)
module sum_block (input a, input b, input carry_in, input carry_out_n, output sum);
  assign sum = (a & b & carry_in) | (carry_out_n & (a | b | carry_in));
endmodule

module full_adder (input a, input b, input carry_in, output sum, output carry_out);
  carry_block carry (.a(a), .b(b), .carry_in(carry_in), .carry_out(carry_out));
  sum_block total (.a(a), .b(b), .carry_in(carry_in), .carry_out_n(~carry_out), .sum(sum));
endmodule

module adder (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);
  wire [4:0] carry;
  assign carry[0] = cin;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : bit
      full_adder stage (.a(a[i]), .b(b[i]), .carry_in(carry[i]), .sum(sum[i]),
                        .carry_out(carry[i + 1]));
    end
  endgenerate
  assign cout = carry[4];
endmodule
