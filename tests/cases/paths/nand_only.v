// A three-input NAND, which ABC maps to one cell kind, for the mapping check
module nand_only (input a, input b, input c, output y);
  assign y = ~(a & b & c);
endmodule
