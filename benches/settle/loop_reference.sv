// Reference clock of the loop runs
`timescale 1ps/1fs

// The reference starts from the first feedback edge after ANCHOR_PS, so that its edges lead
// the feedback edges by LEAD_PS without a probe run. close (the pump enable) rises 1 ns
// ahead of reference edge CLOSE_CYCLE. From the step edge on, every edge is STEP_PS late.
//
// The step edge is STEP_CYCLE. With STEP_ON_LOCK set it comes earlier once lock has held:
// LOCK_CYCLES edges in a row with the lock detector's outside low 5 ns after the edge, and the
// mean error over the last MEAN_CYCLES edges within SETTLED_PS of its newest value for
// SETTLED_CYCLES edges. MEAN_CYCLES is the period of the word's fractional pattern, so that the
// mean takes out the sawtooth that a gain off the converter's leaves. The error is the feedback
// edge less the reference edge leaving here, which differs from the error at the detector by a
// fixed delay that the mean's changes cancel.
// frozen rises STEP_DELAY edges ahead of the step, and done 6 ns after edge AFTER_CYCLES past
// the step, so that the analog run can stop there. The step edge is written to step_edge.txt.
module loop_reference #(
  parameter real    PERIOD_PS = 10000.0,
  parameter real    ANCHOR_PS = 20000.0,
  parameter real    LEAD_PS = 300.0,
  parameter integer CLOSE_CYCLE = 2,
  parameter integer STEP_CYCLE = 1000000,
  parameter real    STEP_PS = 200.0,
  parameter bit     STEP_ON_LOCK = 1'b0,
  parameter integer LOCK_CYCLES = 64,
  parameter integer MEAN_CYCLES = 8,
  parameter integer SETTLED_CYCLES = 32,
  parameter real    SETTLED_PS = 8.0,
  parameter integer STEP_DELAY = 3,
  parameter integer AFTER_CYCLES = 150
) (
  input  logic fb,
  input  logic outside,
  output logic ref_clk,
  output logic close,
  output logic frozen,
  output logic done
);
  real    anchor;
  real    when;
  real    last_fb;
  real    mean;
  real    sum;
  real    errors [0:MEAN_CYCLES-1];
  real    means [0:SETTLED_CYCLES-1];
  integer count;
  integer step_cycle;
  integer inside_run;
  integer filled;
  integer index;
  integer log_file;
  bit     steady;

  always @(posedge fb) last_fb = $realtime;

  initial begin
    ref_clk = 1'b0;
    close = 1'b0;
    frozen = 1'b0;
    done = 1'b0;
    step_cycle = STEP_CYCLE;
    inside_run = 0;
    filled = 0;
    sum = 0.0;
    do @(posedge fb); while ($realtime < ANCHOR_PS);
    anchor = $realtime;
    for (count = 0; ; count = count + 1) begin
      when = anchor + (count + 1) * PERIOD_PS - LEAD_PS + (count >= step_cycle ? STEP_PS : 0.0);
      if (count == CLOSE_CYCLE)
        #(when - 1000.0 - $realtime) close = 1'b1;
      #(when - $realtime) ref_clk = 1'b1;
      #(PERIOD_PS / 2) ref_clk = 1'b0;

      // Keep the run of edges inside the window and the mean error over the last MEAN_CYCLES
      if (STEP_ON_LOCK && !frozen && count > CLOSE_CYCLE) begin
        inside_run = outside ? 0 : inside_run + 1;
        if (filled >= MEAN_CYCLES)
          sum = sum - errors[filled % MEAN_CYCLES];
        errors[filled % MEAN_CYCLES] = last_fb - when;
        sum = sum + errors[filled % MEAN_CYCLES];
        mean = sum / MEAN_CYCLES;
        if (filled >= MEAN_CYCLES - 1)
          means[(filled - MEAN_CYCLES + 1) % SETTLED_CYCLES] = mean;
        filled = filled + 1;

        // Take the step early once lock has held and the mean has settled
        steady = filled >= MEAN_CYCLES + SETTLED_CYCLES - 1 && inside_run >= LOCK_CYCLES;
        for (index = 0; index < SETTLED_CYCLES; index = index + 1)
          steady = steady && means[index] - mean <= SETTLED_PS && mean - means[index] <= SETTLED_PS;
        if (steady && count + STEP_DELAY < step_cycle)
          step_cycle = count + STEP_DELAY;
      end

      // Freeze the gain loop ahead of the step and log the step edge
      if (STEP_ON_LOCK && !frozen && count + STEP_DELAY >= step_cycle) begin
        frozen = 1'b1;
        log_file = $fopen("step_edge.txt", "w");
        $fdisplay(log_file, "%0d", step_cycle);
        $fclose(log_file);
      end

      // Mark the end of the window after the step
      if (STEP_ON_LOCK && count == step_cycle + AFTER_CYCLES)
        #(1000.0) done = 1'b1;
    end
  end
endmodule
