// Behavioural multi-modulus divider
`timescale 1ps/1fs

// Rise DELAY_PS after the clk edge that ends each count and stay high for three
// clk cycles. The modulus is read five clk cycles into each cycle, where the
// transistor MMD loads its bits.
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
      div <= #(DELAY_PS) 1'b0;
    if (count == 5)
      modulus = 8 + p;
    if (count >= modulus) begin
      count = 0;
      div <= #(DELAY_PS) 1'b1;
    end
  end
endmodule
