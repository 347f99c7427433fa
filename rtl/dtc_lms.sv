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
    input  logic [14:0] residue_next,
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
    localparam int OffsetFraction = 6;
    localparam int OffsetWidth = 5 + OffsetFraction;

    logic [GainWidth-1:0]   gain;
    logic [OffsetWidth-1:0] offset;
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
    assign o = offset[OffsetWidth-1 -: 5];

    // Scale the residue of the next edge
    // d = min(255, floor(r G / 2^20)), with r in 2^-15 and G in 1/32 step.
    logic [28:0] product;
    logic [8:0]  code;

    assign product = residue_next * g;
    assign code = product[28:20];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d   <= 8'd0;
            byp <= 1'b0;
        end else begin
            byp <= int_mode || hold;
            if (int_mode || hold)
                d <= 8'd0;
            else
                d <= code[8] ? 8'd255 : code[7:0];
        end
    end

    // Keep the residue step of the edge that has left
    // lms_en comes from the reference clock, so it is retimed before it gates the update.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_edge <= 15'd0;
            step         <= 16'sd0;
            primed       <= 2'b00;
            enable_sync  <= 2'b00;
        end else begin
            residue_edge <= residue;
            step         <= $signed({1'b0, residue}) - $signed({1'b0, residue_edge});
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

    // Form the sign-LMS update
    logic                      run_offset;
    logic                      run_gain;
    logic signed [22:0]        delta;
    logic signed [GainWidth+1:0] gain_sum;
    logic [GainWidth-1:0]      gain_wrapped;
    logic [GainWidth-1:0]      gain_next;
    logic [OffsetWidth-1:0]    offset_next;

    assign run_offset = enable_sync[1] && !int_mode && primed[1];
    assign run_gain = run_offset && !frac_zero;
    assign delta = 23'(step) <<< lms_mu;
    assign gain_sum = $signed({2'b00, gain})
                      + (late ? -(GainWidth+2)'(delta) : (GainWidth+2)'(delta));
    assign gain_wrapped = gain_sum[GainWidth-1:0];

    always_comb begin
        if (gain_sum < 0)
            gain_next = '0;
        else if (gain_sum > $signed({2'b00, {GainWidth{1'b1}}}))
            gain_next = '1;
        else
            gain_next = gain_wrapped;

        if (late)
            offset_next = (offset == '1) ? offset : offset + 1'b1;
        else
            offset_next = (offset == '0) ? offset : offset - 1'b1;
    end

    // Pick the next gain
    logic [GainWidth-1:0] gain_update;

    always_comb begin
        if (!preset_loaded)
            gain_update = {g_preset, {GainFraction{1'b0}}};
        else if (run_gain)
            gain_update = gain_next;
        else
            gain_update = gain;
    end

    // Update the gain, the offset and the flag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain          <= '0;
            preset_loaded <= 1'b0;
            offset        <= {1'b1, {(OffsetWidth-1){1'b0}}};
            lms_sat       <= 1'b0;
        end else begin
            gain          <= gain_update;
            preset_loaded <= 1'b1;
            lms_sat       <= gain_update[GainWidth-1 -: 14] == 14'd0
                             || gain_update[GainWidth-1 -: 14] == 14'h3fff;
            if (run_offset)
                offset <= offset_next;
        end
    end

endmodule
