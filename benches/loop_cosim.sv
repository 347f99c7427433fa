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
  parameter real         STEP_PS = 200.0,
  parameter real         P_PS = 0.0,
  parameter real         D_PS = 0.0
) (
  input  logic       fb,
  input  logic       div_out,
  input  logic       q,
  input  logic       rst_n,
  output logic [2:0] p,
  output logic [7:0] d,
  output logic [4:0] o,
  output logic       byp,
  output logic       ref_clk,
  output logic       close
);
  logic [2:0] p_logic;
  logic [7:0] d_logic;
  logic [4:0] o_logic;
  logic       byp_logic;
  logic [2:0] p_ended;
  integer     log_file;

  loop_reference #(
    .ANCHOR_PS(ANCHOR_PS), .LEAD_PS(LEAD_PS), .CLOSE_CYCLE(CLOSE_CYCLE),
    .STEP_CYCLE(STEP_CYCLE), .STEP_PS(STEP_PS)
  ) reference (.fb, .outside(1'b0), .ref_clk, .close, .frozen(), .done());

  // The gain loop stays frozen, since the run starts from the settled gain
  loop_logic logic_core (
    .clk(fb), .div(div_out), .rst_n, .q, .int_mode(INT_MODE), .lms_en(1'b0), .lms_mu(LMS_MU),
    .frac(FRAC), .g_preset(G_PRESET), .p(p_logic), .d(d_logic), .o(o_logic), .byp(byp_logic)
  );

  // Delay the outputs as the routed logic does, less the bridge's own delay
  always @(p_logic) p <= #(P_PS) p_logic;
  always @(d_logic) d <= #(D_PS) d_logic;
  always @(o_logic) o <= #(D_PS) o_logic;
  always @(byp_logic) byp <= #(D_PS) byp_logic;

  // Keep the modulus of the cycle that div ends
  always @(posedge div_out) p_ended = p_logic;

  // Log the codes at every feedback edge
  initial log_file = $fopen("codes.txt", "w");
  always @(posedge fb)
    $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d 0 %0d 0", $time, p_ended, d_logic, o_logic, logic_core.g, q,
              logic_core.residue);
endmodule
