// Fractional accumulator

`timescale 1ps/1ps

module frac_acc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        int_mode,
    input  logic        hold,
    input  logic [15:0] frac,
    output logic [2:0]  p,
    output logic [14:0] residue,
    output logic [14:0] residue_next,
    output logic        frac_zero
);

    logic [16:0] sum;
    logic [1:0]  carry_next;

    // Add the word one cycle ahead
    // The sum runs a cycle ahead of p, so the next DTC code is computed from a register
    // and the adder stays out of the multiplier path.
    assign sum = {2'b00, residue_next} + {1'b0, frac};
    assign frac_zero = (frac[14:0] == 15'd0);

    // Register the modulus bits and residues
    // Reset acts as one modulus-11 cycle at residue 0, and the first sum follows it. Hold
    // clears the same state and sets modulus 8 for the band search.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_next <= 15'd0;
            carry_next   <= 2'd0;
            residue      <= 15'd0;
            p            <= 3'd3;
        end else if (hold) begin
            residue_next <= 15'd0;
            carry_next   <= 2'd0;
            residue      <= 15'd0;
            p            <= 3'd0;
        end else if (int_mode) begin
            p <= 3'd4;
        end else begin
            residue_next <= sum[14:0];
            carry_next   <= sum[16:15];
            residue      <= residue_next;
            p            <= 3'd3 + {1'b0, carry_next};
        end
    end

endmodule
