// Parallel-prefix adder

`timescale 1ps/1ps

// Kogge-Stone carries, so that an add takes log2(Width) gate levels where the synthesised
// ripple chains of the kit's cells took one full-adder delay a bit at the slow corner.
module prefix_add #(
    parameter int Width = 16
) (
    input  logic [Width-1:0] a,
    input  logic [Width-1:0] b,
    input  logic             carry_in,
    output logic [Width-1:0] sum,
    output logic             carry_out
);

    localparam int Levels = $clog2(Width + 1);

    logic [Width:0] generate_bits [Levels+1];
    logic [Width:0] propagate_bits [Levels+1];

    // Take the carry in as bit zero
    assign generate_bits[0] = {a & b, carry_in};
    assign propagate_bits[0] = {a ^ b, 1'b0};

    // Combine spans of 1, 2, 4 and more bits
    for (genvar level = 0; level < Levels; level++) begin : combine
        localparam int Span = 1 << level;
        for (genvar bit_index = 0; bit_index <= Width; bit_index++) begin : span
            if (bit_index < Span) begin : kept
                assign generate_bits[level+1][bit_index] = generate_bits[level][bit_index];
                assign propagate_bits[level+1][bit_index] = propagate_bits[level][bit_index];
            end else begin : joined
                assign generate_bits[level+1][bit_index] = generate_bits[level][bit_index]
                    | (propagate_bits[level][bit_index] & generate_bits[level][bit_index-Span]);
                assign propagate_bits[level+1][bit_index] = propagate_bits[level][bit_index]
                    & propagate_bits[level][bit_index-Span];
            end
        end
    end

    // Form the sum from the carry into each bit
    assign sum = propagate_bits[0][Width:1] ^ generate_bits[Levels][Width-1:0];
    assign carry_out = generate_bits[Levels][Width];

endmodule
