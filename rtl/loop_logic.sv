// Loop logic for co-simulation

`timescale 1ps/1ps

module loop_logic (
    input  logic        clk,
    input  logic        div,
    input  logic        rst_n,
    input  logic        q,
    input  logic        int_mode,
    input  logic        lms_en,
    input  logic [2:0]  lms_mu,
    input  logic [15:0] frac,
    input  logic [13:0] g_preset,
    output logic [2:0]  p,
    output logic [7:0]  d,
    output logic [4:0]  o,
    output logic        byp
);

    logic [14:0] residue;
    logic [14:0] residue_ahead;
    logic        frac_zero;
    logic [13:0] g;
    logic        lms_sat;

    // This top leaves reset without hold, so the word stands in for the unloaded sum
    frac_acc #(.PreloadInHold(0)) accumulator (
        .clk          (clk),
        .div          (div),
        .rst_n        (rst_n),
        .int_mode     (int_mode),
        .hold         (1'b0),
        .frac         (frac),
        .p            (p),
        .residue      (residue),
        .residue_ahead (residue_ahead),
        .frac_zero    (frac_zero)
    );

    dtc_lms lms (
        .clk          (clk),
        .rst_n        (rst_n),
        .int_mode     (int_mode),
        .hold         (1'b0),
        .lms_en       (lms_en),
        .lms_mu       (lms_mu),
        .g_preset     (g_preset),
        .residue      (residue),
        .residue_ahead (residue_ahead),
        .frac_zero    (frac_zero),
        .q            (q),
        .d            (d),
        .o            (o),
        .byp          (byp),
        .g            (g),
        .lms_sat      (lms_sat)
    );

endmodule
