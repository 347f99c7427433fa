// Fractional accumulator

`timescale 1ps/1ps

module frac_acc #(
    // 1 where hold follows every reset (meitune_ctrl): hold preloads the word into ahead, and no
    // select sits in the adder's loop. 0 where the top leaves reset without hold (loop_logic):
    // ahead starts unloaded and the word stands in for it until the first sum.
    parameter bit PreloadInHold = 0
) (
    input  logic        clk,
    input  logic        div,
    input  logic        rst_n,
    input  logic        int_mode,
    input  logic        hold,
    input  logic [15:0] frac,
    output logic [2:0]  p,
    output logic [14:0] residue,
    output logic [14:0] residue_ahead,
    output logic        frac_zero
);

    logic [14:0] residue_next;
    logic [1:0]  carry_next;
    logic [14:0] ahead;
    logic [1:0]  carry_ahead;
    logic        loaded;
    logic [1:0]  carry_taken;
    logic [15:0] sum;
    logic        sum_carry;

    // Add the word two cycles ahead
    // The DTC code takes two cycles from the residue, so the sum runs two cycles ahead of p.
    // After hold the register ahead holds its value one sum from residue 0, the word itself,
    // which hold preloads. Without that preload (PreloadInHold = 0) ahead is not yet loaded after
    // reset, and the word stands in for it.
    if (PreloadInHold) begin : preload
        assign residue_ahead = ahead;
        assign carry_taken = carry_ahead;
    end else begin : select
        assign residue_ahead = loaded ? ahead : frac[14:0];
        assign carry_taken = loaded ? carry_ahead : {1'b0, frac[15]};
    end
    assign frac_zero = (frac[14:0] == 15'd0);

    prefix_add #(.Width(16)) adder (
        .a         ({1'b0, residue_ahead}),
        .b         (frac),
        .carry_in  (1'b0),
        .sum       (sum),
        .carry_out (sum_carry)
    );

    // Register the residues
    // Reset acts as one modulus-11 cycle at residue 0, and the first sum follows it. Hold
    // clears the same state, and p then sets modulus 8 for the band search.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ahead        <= 15'd0;
            carry_ahead  <= 2'd0;
            loaded       <= 1'b0;
            residue_next <= 15'd0;
            carry_next   <= 2'd0;
            residue      <= 15'd0;
        end else if (hold) begin
            ahead        <= PreloadInHold ? frac[14:0] : 15'd0;
            carry_ahead  <= PreloadInHold ? {1'b0, frac[15]} : 2'd0;
            loaded       <= 1'b0;
            residue_next <= 15'd0;
            carry_next   <= 2'd0;
            residue      <= 15'd0;
        end else if (!int_mode) begin
            ahead        <= sum[14:0];
            carry_ahead  <= {sum_carry, sum[15]};
            loaded       <= 1'b1;
            residue_next <= residue_ahead;
            carry_next   <= carry_taken;
            residue      <= residue_next;
        end
    end

    // Register the modulus bits on the divider's own edge
    // The MMD loads p about 4.3 ns after div, and the DTC can take 2.7 ns of that at ss, so p
    // launched from fb would reach it a cycle late for high codes. div of cycle k falls between fb
    // edges k-1 and k, and p takes the state that fb edge k would give it, which applies cycle k
    // its own modulus. hold, int_mode and carry_next come from fb edge k-1 at the latest.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n)
            p <= 3'd3;
        else if (hold)
            p <= 3'd0;
        else if (int_mode)
            p <= 3'd4;
        else
            p <= 3'd3 + {1'b0, carry_next};
    end

endmodule
