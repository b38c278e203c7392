// alu4: a 4-bit ALU that adds or NANDs its operands and flags their equality, written by the HELVA project for its mapping check
module alu4 (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input        select,
    output [3:0] result,
    output       carry_out,
    output       equal
);
    wire [4:0] sum = a + b + carry_in;

    // Select the sum or the bitwise NAND
    assign result = select ? ~(a & b) : sum[3:0];
    assign carry_out = sum[4];
    assign equal = a == b;
endmodule
