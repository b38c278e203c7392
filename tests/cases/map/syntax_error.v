// syntax_error: an AND-OR with a syntax error on line 5, written for HELVA to show that its mapping check quotes Yosys
module syntax_error(input a, input b, output y);
  wire t;
  assign t = a & b;
  assign y = t |;
endmodule
