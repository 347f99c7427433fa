// Logic, divider and reference of the settling run
`timescale 1ps/1fs

module settle_cosim #(
  parameter logic [15:0] FRAC = 16'h9000,
  parameter logic [13:0] G_PRESET = 14'd5645,
  parameter logic [2:0]  LMS_MU = 3'd4,
  parameter logic        INT_MODE = 1'b0,
  parameter real         READ_PS = 4100.0,
  parameter real         P_PS = 0.0,
  parameter real         D_PS = 0.0,
  parameter real         ANCHOR_PS = 20000.0,
  parameter real         LEAD_PS = 300.0,
  parameter integer      CLOSE_CYCLE = 2,
  parameter integer      STEP_CYCLE = 200,
  parameter real         STEP_PS = 200.0,
  parameter integer      LOCK_CYCLES = 64,
  parameter integer      MEAN_CYCLES = 8,
  parameter integer      SETTLED_CYCLES = 32,
  parameter integer      AFTER_CYCLES = 150
) (
  input  logic       div,
  input  logic       div_out,
  input  logic       fb,
  input  logic       q,
  input  logic       outside,
  input  logic       rst_n,
  output logic [13:0] target,
  output logic       tick,
  output logic [7:0] d,
  output logic [4:0] o,
  output logic       byp,
  output logic       ref_clk,
  output logic       close,
  output logic       done
);
  logic [2:0] p;
  logic [2:0] p_logic;
  logic [7:0] d_logic;
  logic [4:0] o_logic;
  logic       byp_logic;
  logic [2:0] p_ended;
  logic       frozen;
  integer     cycles;
  integer     late;
  integer     log_file;

  loop_divider #(.READ_PS(READ_PS)) divider (.div, .p, .target, .tick, .cycles, .late);

  // Step the reference once lock has held, by STEP_CYCLE at the latest, with the gain loop frozen from then on
  loop_reference #(
    .ANCHOR_PS(ANCHOR_PS), .LEAD_PS(LEAD_PS), .CLOSE_CYCLE(CLOSE_CYCLE), .STEP_CYCLE(STEP_CYCLE),
    .STEP_PS(STEP_PS), .STEP_ON_LOCK(1'b1), .LOCK_CYCLES(LOCK_CYCLES), .MEAN_CYCLES(MEAN_CYCLES),
    .SETTLED_CYCLES(SETTLED_CYCLES), .AFTER_CYCLES(AFTER_CYCLES)
  ) reference (.fb, .outside, .ref_clk, .close, .frozen, .done);

  loop_logic logic_core (
    .clk(fb), .div(div_out), .rst_n, .q, .int_mode(INT_MODE), .lms_en(!frozen), .lms_mu(LMS_MU),
    .frac(FRAC), .g_preset(G_PRESET), .p(p_logic), .d(d_logic), .o(o_logic), .byp(byp_logic)
  );

  // Delay the outputs as the routed logic does
  // p stays inside this module and takes its whole delay here. d, byp and o also pass the bridge.
  always @(p_logic) p <= #(P_PS) p_logic;
  always @(d_logic) d <= #(D_PS) d_logic;
  always @(o_logic) o <= #(D_PS) o_logic;
  always @(byp_logic) byp <= #(D_PS) byp_logic;

  // Keep the modulus of the cycle that div ends
  always @(posedge div_out) p_ended = p_logic;

  // Log codes, output cycles and late modulus reads at every feedback edge
  initial log_file = $fopen("codes.txt", "w");
  always @(posedge fb)
    $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, p_ended, d_logic, o_logic, logic_core.g, q,
              cycles, logic_core.residue, late);
endmodule
