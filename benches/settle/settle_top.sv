// Settling run: behavioural divider, DTC, sampler and PFD around the logic
`timescale 1ps/1fs

module settle_top #(
  parameter logic [15:0] FRAC = 16'h9000,
  parameter logic [13:0] G_PRESET = 14'd5920,
  parameter logic [2:0]  LMS_MU = 3'd4,
  parameter logic        LMS_EN = 1'b1,
  parameter logic        INT_MODE = 1'b0,
  parameter real         MMD_PS = 150.0,
  parameter real         DTC_OFFSET_PS = 300.0,
  parameter real         DTC_LSB_PS = 4.5,
  parameter real         DTC_BYPASS_PS = 120.0,
  parameter real         RESET_PS = 250.0,
  parameter real         SAMPLER_OFFSET_PS = 0.0,
  parameter real         RELEASE_PS = 20000.0,
  parameter real         REF_PHASE_PS = 10000.0
) (
  input  logic clk,
  output logic up_net,
  output logic down_net
);
  logic       ref_clk;
  logic       up;
  logic       dn;
  logic       fb;
  logic       q;
  logic       div;
  logic       rst_n = 1'b1;
  logic [2:0] p;
  logic [7:0] d;
  logic [3:0] o;
  logic       byp;
  integer     log_file;

  mmd_model #(.DELAY_PS(MMD_PS)) divider (.clk, .p, .div);
  dtc_model #(.OFFSET_PS(DTC_OFFSET_PS), .LSB_PS(DTC_LSB_PS), .BYPASS_PS(DTC_BYPASS_PS))
    converter (.in(div), .d, .byp, .out(fb));
  bbpd_model #(.OFFSET_PS(SAMPLER_OFFSET_PS)) sampler (.d(ref_clk), .clk(fb), .o, .q);
  pfd_model #(.RESET_PS(RESET_PS)) detector (.ref_clk, .fb, .up, .dn);

  loop_logic logic_core (
    .clk(fb), .rst_n, .q, .int_mode(INT_MODE), .lms_en(LMS_EN), .lms_mu(LMS_MU),
    .frac(FRAC), .g_preset(G_PRESET), .p, .d, .o, .byp
  );

  // Drive the pump with the net of up and down only. d_cosim can lose an output
  // edge that follows another output's by a fraction of a picosecond, as the
  // two PFD outputs do in lock, and their common part carries no net charge.
  assign up_net = up & ~dn;
  assign down_net = dn & ~up;

  // Generate the reference here, since d_cosim can drop an input edge that
  // lands within a femtosecond of another input's
  initial begin
    ref_clk = 1'b0;
    #(REF_PHASE_PS);
    forever begin
      ref_clk = 1'b1;
      #5000 ref_clk = 1'b0;
      #5000;
    end
  end

  // Pulse reset, releasing it before the first feedback edge
  initial begin
    log_file = $fopen("edges.txt", "w");
    #1 rst_n = 1'b0;
    #(RELEASE_PS) rst_n = 1'b1;
  end

  // Log every reference and feedback edge with the logic state
  always @(posedge ref_clk) $fdisplay(log_file, "ref %0.3f", $realtime);
  always @(posedge fb) $fdisplay(log_file, "fb %0.3f %0d %0d %0d", $realtime, d, logic_core.lms.g, o);
endmodule
