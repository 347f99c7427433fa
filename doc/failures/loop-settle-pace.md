# Loop: the settling run paced by the oscillator's edges

The settling run had an XSPICE `d_osc` at clk_out and a Verilog MMD, and ran about 140 ns of simulated
time a minute (loop bench, settling run at tt, first cut). Every clk_out edge put a breakpoint on the
analog solver, one each 0.41 ns, so a 100 ps step cap in place of 20 ps gained only 1.35 times. A corner
then took over 30 minutes.

The oscillator now integrates its cycle count on an analog node at the fitted frequency of the filtered
tune voltage, and the divider edge rises where the count reaches the sum of the moduli that the logic has
loaded. The logic adds each modulus five clk periods after the divider edge, where the transistor MMD
loads its bits, and hands the sum over as a 14-bit word, so the run has no clk_out edge at all. A run of
3.55 us with a 100 ps step cap takes 9 to 11 minutes at tt, with other simulations sharing the machine.

Two first forms of it misplaced edges by up to 25 ps:

- A count node that the logic wound back by a pulse of N times 100 ps lost up to 0.02 cycles at some
  pulses, because the co-simulation does not always place both edges of a pulse on time. A binary word
  settles to its exact value whatever its edges do.
- ngspice stepped 40 to 100 ps across the divider edge, and the two drivers after it then switched up to
  25 ps off. The logic now predicts each edge from the last period and toggles a spare output every 15 ps
  around it, and the breakpoints of that output's bridge keep the steps short there.

With both fixes, the divider edges of a test deck whose frequency swings by 3 MHz at 3.1 MHz lie within
0.3 ps of the integrated phase, and the settled tune voltage of the settling run at tt came within 0.1 mV
of the lock voltage of the fitted curve (0.8745 V).
