// register: a 4-bit register of the bitwise XOR of two operands, written by the HELVA project to show that its mapping check refuses a flip-flop
module register (
    input            clock,
    input      [3:0] a,
    input      [3:0] b,
    output reg [3:0] value
);
    always @(posedge clock)
        value <= a ^ b;
endmodule
