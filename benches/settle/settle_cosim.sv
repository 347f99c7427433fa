// Logic and behavioural divider of the settling run
`timescale 1ps/1fs

module settle_cosim #(
  parameter logic [15:0] FRAC = 16'h9000,
  parameter logic [13:0] G_PRESET = 14'd5865,
  parameter logic [2:0]  LMS_MU = 3'd4,
  parameter logic        LMS_EN = 1'b1,
  parameter logic        INT_MODE = 1'b0,
  parameter real         MMD_PS = 150.0
) (
  input  logic       clk,
  input  logic       fb,
  input  logic       q,
  input  logic       rst_n,
  output logic       div,
  output logic [7:0] d,
  output logic [3:0] o,
  output logic       byp
);
  logic [2:0] p;
  integer     log_file;
  integer     clk_count = 0;
  integer     div_count = 0;

  mmd_model #(.DELAY_PS(MMD_PS)) divider (.clk, .p, .div);

  loop_logic logic_core (
    .clk(fb), .rst_n, .q, .int_mode(INT_MODE), .lms_en(LMS_EN), .lms_mu(LMS_MU),
    .frac(FRAC), .g_preset(G_PRESET), .p, .d, .o, .byp
  );

  // Log output cycles and codes at every feedback edge
  // The cycle count is taken at the divider edge, which follows its clk edge by a fixed delay,
  // since a clk edge may land on the feedback edge itself.
  initial log_file = $fopen("codes.txt", "w");
  always @(posedge clk) clk_count = clk_count + 1;
  always @(posedge div) div_count = clk_count;
  always @(posedge fb)
    $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d", $time, p, d, o, logic_core.lms.g, q, div_count);
endmodule
