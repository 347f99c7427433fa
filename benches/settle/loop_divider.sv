// Behavioural multi-modulus divider on the oscillator's cycle count
`timescale 1ps/1fs

// The oscillator integrates its cycle count on an analog node, and div rises where that
// count reaches target, which this module holds as a binary word. Each cycle, READ_PS after
// the div edge, the modulus is read from p and added to target. READ_PS is the time from div
// to the transistor MMD's load on m1 at the run's corner, so a modulus that reaches the MMD
// after its load is missed here in the same way. p changing after the read and before the
// next div edge counts as a late read. A late p that keeps its value sets the same modulus,
// so it is not counted.
//
// ngspice may step 50 ps or more across the crossing, and the drivers after it then place the
// edge up to 25 ps off. tick therefore toggles every TICK_PS over a window around the next
// edge, predicted from the last cycle's period, and the breakpoints of its bridge keep the
// steps short there. Its edges leave OUT_PS late, the co-simulation's output delay.
module loop_divider #(
  parameter real    READ_PS = 4100.0,
  parameter real    OUT_PS = 300.0,
  parameter real    TICK_PS = 15.0,
  parameter integer TICKS = 16
) (
  input  logic        div,
  input  logic [2:0]  p,
  output logic [13:0] target,
  output logic        tick,
  output integer      cycles,
  output integer      late
);
  logic   read;
  real    last_edge;
  real    period;
  real    expected;
  real    wait_ps;
  integer modulus;
  integer count;
  event   window;

  initial begin
    target = 14'd0;
    tick = 1'b0;
    cycles = 0;
    late = 0;
    read = 1'b0;
    last_edge = -1.0;
    modulus = 0;
  end

  // Read the modulus and raise the target
  always @(posedge div) begin
    period = modulus > 0 ? ($realtime - last_edge) / modulus : 0.0;
    last_edge = $realtime;
    read = 1'b0;
    #(READ_PS);
    modulus = 8 + p;
    read = 1'b1;
    cycles = cycles + modulus;
    target = target + 14'(modulus);

    expected = last_edge + modulus * period - OUT_PS;
    -> window;
  end

  // Mark the window of the next edge with ticks, apart from the divider so that it never misses an edge
  always @(window) begin
    wait_ps = expected - TICKS * TICK_PS * 0.75 - $realtime;
    if (period > 0.0 && wait_ps > 0.0) begin
      #(wait_ps);
      for (count = 0; count < TICKS; count = count + 1)
        #(TICK_PS) tick = !tick;
    end
  end

  // Count modulus bits that arrive after this cycle's read
  always @(p)
    if (read)
      late = late + 1;
endmodule
