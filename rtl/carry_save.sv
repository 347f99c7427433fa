// Carry-save adder

`timescale 1ps/1ps

module carry_save #(
    parameter int Width = 16
) (
    input  logic [Width-1:0] a,
    input  logic [Width-1:0] b,
    input  logic [Width-1:0] c,
    output logic [Width-1:0] sum,
    output logic [Width-1:0] carry
);

    assign sum = a ^ b ^ c;
    assign carry = {(a[Width-2:0] & b[Width-2:0]) | (c[Width-2:0] & (a[Width-2:0] | b[Width-2:0])), 1'b0};

endmodule
