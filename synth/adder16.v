// Sixteen-bit ripple-carry adder for the timed-path gate
//
// The four-bit adder's mirror full adders (synth/adder.v) in a chain of
// sixteen, 33 inputs in all.
`include "adder.v"

module adder16 (input [15:0] a, input [15:0] b, input cin, output [15:0] sum, output cout);
  wire [16:0] carry;
  assign carry[0] = cin;
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : bit
      full_adder stage (.a(a[i]), .b(b[i]), .carry_in(carry[i]), .sum(sum[i]),
                        .carry_out(carry[i + 1]));
    end
  endgenerate
  assign cout = carry[16];
endmodule
