// Logic and reference of the transistor run
`timescale 1ps/1fs

module loop_cosim #(
  parameter logic [15:0] FRAC = 16'h9000,
  parameter logic [13:0] G_PRESET = 14'd5645,
  parameter logic [2:0]  LMS_MU = 3'd4,
  parameter logic        INT_MODE = 1'b0,
  parameter real         ANCHOR_PS = 90000.0,
  parameter real         LEAD_PS = 0.0,
  parameter integer      CLOSE_CYCLE = 0,
  parameter integer      STEP_CYCLE = 1,
  parameter real         STEP_PS = 200.0
) (
  input  logic       fb,
  input  logic       q,
  input  logic       rst_n,
  output logic [2:0] p,
  output logic [7:0] d,
  output logic [4:0] o,
  output logic       byp,
  output logic       ref_clk,
  output logic       close
);
  integer log_file;

  loop_reference #(
    .ANCHOR_PS(ANCHOR_PS), .LEAD_PS(LEAD_PS), .CLOSE_CYCLE(CLOSE_CYCLE),
    .STEP_CYCLE(STEP_CYCLE), .STEP_PS(STEP_PS)
  ) reference (.fb, .outside(1'b0), .ref_clk, .close, .frozen(), .done());

  // The gain loop stays frozen, since the run starts from the settled gain
  loop_logic logic_core (
    .clk(fb), .rst_n, .q, .int_mode(INT_MODE), .lms_en(1'b0), .lms_mu(LMS_MU),
    .frac(FRAC), .g_preset(G_PRESET), .p, .d, .o, .byp
  );

  // Log the codes at every feedback edge
  initial log_file = $fopen("codes.txt", "w");
  always @(posedge fb)
    $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d 0 %0d 0", $time, p, d, o, logic_core.g, q, logic_core.residue);
endmodule
