// Logic of the transistor loop run
`timescale 1ps/1ps

module loop_cosim #(
  parameter logic [15:0] FRAC = 16'h9000,
  parameter logic [13:0] G_PRESET = 14'd5920,
  parameter logic [2:0]  LMS_MU = 3'd4,
  parameter logic        LMS_EN = 1'b1,
  parameter logic        INT_MODE = 1'b0
) (
  input  logic       clk,
  input  logic       q,
  input  logic       rst_n,
  output logic [2:0] p,
  output logic [7:0] d,
  output logic [3:0] o,
  output logic       byp
);
  integer log_file;

  loop_logic logic_core (
    .clk, .rst_n, .q, .int_mode(INT_MODE), .lms_en(LMS_EN), .lms_mu(LMS_MU),
    .frac(FRAC), .g_preset(G_PRESET), .p, .d, .o, .byp
  );

  // Log the codes at every feedback edge
  initial log_file = $fopen("codes.txt", "w");
  always @(posedge clk)
    $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d 0", $time, p, d, o, logic_core.lms.g, q);
endmodule
