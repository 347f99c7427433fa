// Behavioural divider, DTC, sampler and PFD
`timescale 1ps/1fs

// Count output cycles; read the modulus 3 clk cycles into each cycle
module mmd_model #(parameter real DELAY_PS = 150.0) (
  input  logic       clk,
  input  logic [2:0] p,
  output logic       div
);
  integer count = 0;
  integer modulus = 12;

  initial div = 1'b0;

  always @(posedge clk) begin
    count = count + 1;
    if (count == 3)
      modulus = 8 + p;
    if (count >= modulus) begin
      count = 0;
      div <= #(DELAY_PS) 1'b1;
    end
    if (count == 3)
      div <= #(DELAY_PS) 1'b0;
  end
endmodule

// Delay both edges by the code; the code is read when the edge enters
module dtc_model #(parameter real OFFSET_PS = 300.0, parameter real LSB_PS = 4.5,
                   parameter real BYPASS_PS = 120.0) (
  input  logic       in,
  input  logic [7:0] d,
  input  logic       byp,
  output logic       out
);
  real delay;

  initial out = 1'b0;

  always @(in) begin
    delay = byp ? BYPASS_PS : OFFSET_PS + LSB_PS * d;
    out <= #(delay) in;
  end
endmodule

// Sample the trimmed reference on the feedback edge
module bbpd_model #(parameter real TRIM_PS = 2.67, parameter real OFFSET_PS = 0.0,
                    parameter real CLK_TO_Q_PS = 120.0) (
  input  logic       d,
  input  logic       clk,
  input  logic [3:0] o,
  output logic       q
);
  logic delayed = 1'b0;
  real delay;

  initial q = 1'b0;

  always @(d) begin
    delay = 20.0 + OFFSET_PS + TRIM_PS * (o - 8.0);
    delayed <= #(delay) d;
  end

  always @(posedge clk)
    q <= #(CLK_TO_Q_PS) delayed;
endmodule

// Tri-state PFD with a reset delay
module pfd_model #(parameter real RESET_PS = 250.0) (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk) up <= 1'b1;
  always @(posedge fb) dn <= 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(RESET_PS) 1'b0;
      dn <= #(RESET_PS) 1'b0;
    end
endmodule
