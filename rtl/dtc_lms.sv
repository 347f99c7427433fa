// DTC code and sign-LMS gain

`timescale 1ps/1ps

module dtc_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        int_mode,
    input  logic        hold,
    input  logic        lms_en,
    input  logic [2:0]  lms_mu,
    input  logic [13:0] g_preset,
    input  logic [14:0] residue,
    input  logic [14:0] residue_ahead,
    input  logic        frac_zero,
    input  logic        q,
    output logic [7:0]  d,
    output logic [4:0]  o,
    output logic        byp,
    output logic [13:0] g,
    output logic        lms_sat
);

    // G keeps 21 fraction bits below its 14-bit word (1/32 DTC step). Each update adds
    // (r[k] - r[k-1]) << lms_mu to the lowest of them, so a full-scale residue step
    // moves G by 2 words (1/16 step) at lms_mu = 7 and by half that for each code
    // below. At 0x9000 and lms_mu = 7, G comes from 10 % off to within 1 % in about
    // 2500 edges. The offset moves 1/64 of a trim code an edge.
    localparam int GainFraction = 21;
    localparam int GainWidth = 14 + GainFraction;
    localparam int SumWidth = GainWidth + 2;
    localparam int OffsetFraction = 6;
    localparam int OffsetWidth = 5 + OffsetFraction;
    localparam int ProductWidth = 29;
    localparam int LowWidth = 18;
    localparam int HighWidth = GainWidth - LowWidth;

    logic [GainWidth-1:0]   gain;
    logic [OffsetWidth-1:0] offset_flipped;
    logic                   preset_loaded;
    logic [1:0]             enable_sync;
    logic [1:0]             primed;
    logic [14:0]            residue_edge;
    logic signed [15:0]     step;
    logic                   late;

    // Show the preset until the first edge loads it
    // G takes g_preset on the first edge after reset rather than through an asynchronous
    // load, which the standard cells cannot do, and g shows the preset until then.
    assign g = preset_loaded ? gain[GainWidth-1 -: 14] : g_preset;

    // Keep the offset with its top bit inverted
    // Its reset value is mid-scale, and a reset flop drives o faster than a set flop.
    assign o = offset_flipped[OffsetWidth-1 -: 5] ^ 5'b10000;

    // Form the partial products of the residue two edges ahead
    // d = min(255, floor(r G / 2^20)), with r in 2^-15 and G in 1/32 step. The residue is
    // recoded in radix 4, so nine rows (eight digits and their signs) reach a carry-save
    // tree. Two words leave the first edge and the second edge adds them, and G is taken a
    // cycle early so that its preset select stays out of the tree.
    logic [13:0]             multiplier_gain;
    logic [16:0]             digits;
    logic [8:0][ProductWidth-1:0] rows;
    wire  [ProductWidth-1:0] signs;

    assign digits = {1'b0, residue_ahead, 1'b0};

    for (genvar index = 0; index < 8; index++) begin : recode
        logic high, middle, low, one, two, negative;
        logic [14:0]             magnitude;
        logic [ProductWidth-1:0] row;

        assign {high, middle, low} = digits[2*index+2 -: 3];
        assign one = middle ^ low;
        assign two = (high & !middle & !low) | (!high & middle & low);
        assign negative = high & !(middle & low);
        assign magnitude = one ? {1'b0, multiplier_gain} : two ? {multiplier_gain, 1'b0} : 15'd0;
        assign row = {{(ProductWidth-15){1'b0}}, magnitude} ^ {ProductWidth{negative}};
        assign rows[index] = row << (2 * index);
        assign signs[2*index +: 2] = {1'b0, negative};
    end

    assign signs[ProductWidth-1:16] = '0;
    assign rows[8] = signs;

    // Reduce the nine rows to two
    logic [5:0][ProductWidth-1:0] level1;
    logic [3:0][ProductWidth-1:0] level2;
    logic [2:0][ProductWidth-1:0] level3;
    logic [1:0][ProductWidth-1:0] partial_next;

    for (genvar index = 0; index < 3; index++) begin : first_level
        carry_save #(.Width(ProductWidth)) adder (
            .a(rows[3*index]), .b(rows[3*index+1]), .c(rows[3*index+2]),
            .sum(level1[2*index]), .carry(level1[2*index+1]));
    end

    carry_save #(.Width(ProductWidth)) second_a (
        .a(level1[0]), .b(level1[1]), .c(level1[2]), .sum(level2[0]), .carry(level2[1]));
    carry_save #(.Width(ProductWidth)) second_b (
        .a(level1[3]), .b(level1[4]), .c(level1[5]), .sum(level2[2]), .carry(level2[3]));
    carry_save #(.Width(ProductWidth)) third (
        .a(level2[0]), .b(level2[1]), .c(level2[2]), .sum(level3[0]), .carry(level3[1]));
    assign level3[2] = level2[3];
    carry_save #(.Width(ProductWidth)) fourth (
        .a(level3[0]), .b(level3[1]), .c(level3[2]), .sum(partial_next[0]),
        .carry(partial_next[1]));

    // Add the two words and limit the code
    // Only bits 28 to 20 are kept, so the low bits give just their carry, and both sums of the
    // high bits are formed and limited while that carry settles.
    logic [1:0][ProductWidth-1:0] partial;
    logic [19:0]                  low_sum;
    logic                         low_carry;
    logic [8:0]                   high_plain;
    logic [8:0]                   high_carried;
    logic [7:0]                   code_plain;
    logic [7:0]                   code_carried;

    prefix_add #(.Width(20)) low_adder (
        .a(partial[0][19:0]), .b(partial[1][19:0]), .carry_in(1'b0), .sum(low_sum),
        .carry_out(low_carry));
    prefix_add #(.Width(9)) high_adder (
        .a(partial[0][28:20]), .b(partial[1][28:20]), .carry_in(1'b0), .sum(high_plain),
        .carry_out());
    prefix_add #(.Width(9)) high_carried_adder (
        .a(partial[0][28:20]), .b(partial[1][28:20]), .carry_in(1'b1), .sum(high_carried),
        .carry_out());

    assign code_plain = high_plain[7:0] | {8{high_plain[8]}};
    assign code_carried = high_carried[7:0] | {8{high_carried[8]}};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            multiplier_gain <= 14'd0;
            partial         <= '0;
            d               <= 8'd0;
            byp             <= 1'b0;
        end else begin
            multiplier_gain <= g;
            byp             <= int_mode || hold;
            if (int_mode || hold) begin
                partial <= '0;
                d       <= 8'd0;
            end else begin
                partial <= partial_next;
                d       <= low_carry ? code_carried : code_plain;
            end
        end
    end

    // Keep the residue step of the edge that has left
    // lms_en comes from the reference clock, so it is retimed before it gates the update.
    logic [15:0] difference;

    prefix_add #(.Width(16)) step_adder (
        .a({1'b0, residue}), .b({1'b1, ~residue_edge}), .carry_in(1'b1), .sum(difference),
        .carry_out());

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_edge <= 15'd0;
            step         <= 16'sd0;
            primed       <= 2'b00;
            enable_sync  <= 2'b00;
        end else begin
            residue_edge <= residue;
            step         <= difference;
            primed       <= (int_mode || hold) ? 2'b00 : {primed[0], 1'b1};  // no step before two edges
            enable_sync  <= {enable_sync[0], lms_en};
        end
    end

    // Capture q on the falling edge
    // q of edge k may change shortly before or after rising edge k, depending on the
    // clock-tree delay, and holds until edge k+1. The falling edge always sees q of
    // edge k, so the sign is never paired with the wrong step.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            late <= 1'b0;
        else
            late <= q;
    end

    // Pair the sign with its step
    // The update then takes three more edges: one forms the signed addend, and the low and
    // high halves of G add it on the next two, so neither the falling-edge sample nor an add
    // shares a cycle with another step.
    logic                 run_offset;
    logic                 run_gain;
    logic                 sign;
    logic signed [15:0]   step_taken;
    logic                 offset_taken;
    logic                 gain_taken;
    logic [SumWidth-1:0]  addend;
    logic                 add_one;
    logic                 gain_add;
    logic                 running;

    assign running = !int_mode && !hold;
    assign run_offset = enable_sync[1] && !int_mode && primed[1];
    assign run_gain = run_offset && !frac_zero;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign         <= 1'b0;
            step_taken   <= 16'sd0;
            offset_taken <= 1'b0;
            gain_taken   <= 1'b0;
            addend       <= '0;
            add_one      <= 1'b0;
            gain_add     <= 1'b0;
        end else begin
            sign         <= late;
            step_taken   <= step;
            offset_taken <= run_offset;
            gain_taken   <= run_gain;
            addend       <= SumWidth'(23'(step_taken) <<< lms_mu) ^ {SumWidth{sign}};
            add_one      <= sign;
            gain_add     <= gain_taken && running;
        end
    end

    // Add in two halves
    // The low half adds the addend and keeps its carry, and the high half takes that carry
    // with its own part of the addend an edge later, so no add spans all 37 bits. The high
    // half saturates, and the low half wraps below it.
    logic [LowWidth-1:0]    gain_low;
    logic [HighWidth-1:0]   gain_high;
    logic [LowWidth-1:0]    gain_low_sum;
    logic                   gain_low_carry;
    logic [HighWidth+1:0]   high_addend;
    logic                   high_carry;
    logic                   high_pending;
    logic [HighWidth+1:0]   high_sum;
    logic [HighWidth-1:0]   high_next;

    prefix_add #(.Width(LowWidth)) gain_low_adder (
        .a(gain_low), .b(addend[LowWidth-1:0]), .carry_in(add_one), .sum(gain_low_sum),
        .carry_out(gain_low_carry));
    // Carry select: both sums and their saturations are formed, and the registered carry from
    // the low half picks one, so that it stays out of the adder.
    logic [HighWidth+1:0]   high_sum_0;
    logic [HighWidth+1:0]   high_sum_1;
    logic [HighWidth-1:0]   high_next_0;
    logic [HighWidth-1:0]   high_next_1;

    prefix_add #(.Width(HighWidth+2)) gain_high_adder_0 (
        .a({2'b00, gain_high}), .b(high_addend), .carry_in(1'b0), .sum(high_sum_0),
        .carry_out());
    prefix_add #(.Width(HighWidth+2)) gain_high_adder_1 (
        .a({2'b00, gain_high}), .b(high_addend), .carry_in(1'b1), .sum(high_sum_1),
        .carry_out());

    function automatic logic [HighWidth-1:0] saturate(input logic [HighWidth+1:0] total);
        if (total[HighWidth+1])
            return '0;
        else if (total[HighWidth])
            return '1;
        else
            return total[HighWidth-1:0];
    endfunction

    assign high_next_0 = saturate(high_sum_0);
    assign high_next_1 = saturate(high_sum_1);
    assign high_sum = high_carry ? high_sum_1 : high_sum_0;
    assign high_next = high_carry ? high_next_1 : high_next_0;

    assign gain = {gain_high, gain_low};

    // Update the gain, the offset and the flag
    logic [OffsetWidth-1:0] offset;

    assign offset = offset_flipped ^ {1'b1, {(OffsetWidth-1){1'b0}}};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_low       <= '0;
            gain_high      <= '0;
            high_addend    <= '0;
            high_carry     <= 1'b0;
            high_pending   <= 1'b0;
            preset_loaded  <= 1'b0;
            offset_flipped <= '0;
            lms_sat        <= 1'b0;
        end else begin
            preset_loaded <= 1'b1;
            lms_sat       <= g == 14'd0 || g == 14'h3fff;
            high_addend   <= addend[SumWidth-1:LowWidth];
            high_carry    <= gain_low_carry;
            high_pending  <= preset_loaded && gain_add && running;
            if (!preset_loaded) begin
                gain_low  <= '0;
                gain_high <= {g_preset, {(HighWidth-14){1'b0}}};
            end else begin
                if (gain_add && running)
                    gain_low <= gain_low_sum;
                if (high_pending)
                    gain_high <= high_next;
            end
            if (offset_taken && running) begin
                if (sign)
                    offset_flipped <= (offset == '1) ? offset_flipped
                                      : (offset + 1'b1) ^ {1'b1, {(OffsetWidth-1){1'b0}}};
                else
                    offset_flipped <= (offset == '0) ? offset_flipped
                                      : (offset - 1'b1) ^ {1'b1, {(OffsetWidth-1){1'b0}}};
            end
        end
    end

endmodule
