// Reference clock of the loop runs
`timescale 1ps/1fs

// The reference starts from the first feedback edge after ANCHOR_PS, so that its edges lead
// the feedback edges by LEAD_PS without a probe run. close (the pump enable) rises 1 ns
// ahead of reference edge CLOSE_CYCLE. From edge STEP_CYCLE on, every edge is STEP_PS late.
module loop_reference #(
  parameter real    PERIOD_PS = 10000.0,
  parameter real    ANCHOR_PS = 20000.0,
  parameter real    LEAD_PS = 300.0,
  parameter integer CLOSE_CYCLE = 2,
  parameter integer STEP_CYCLE = 1000000,
  parameter real    STEP_PS = 200.0
) (
  input  logic fb,
  output logic ref_clk,
  output logic close
);
  real    anchor;
  real    when;
  integer count;

  initial begin
    ref_clk = 1'b0;
    close = 1'b0;
    do @(posedge fb); while ($realtime < ANCHOR_PS);
    anchor = $realtime;
    for (count = 0; ; count = count + 1) begin
      when = anchor + (count + 1) * PERIOD_PS - LEAD_PS + (count >= STEP_CYCLE ? STEP_PS : 0.0);
      if (count == CLOSE_CYCLE)
        #(when - 1000.0 - $realtime) close = 1'b1;
      #(when - $realtime) ref_clk = 1'b1;
      #(PERIOD_PS / 2) ref_clk = 1'b0;
    end
  end
endmodule
