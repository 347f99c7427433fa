# Loop: the transistor run at ff started without a whole-top operating point

The transistor run at ff finds no operating point (loop-operating-point.md). Hand runs of the composed
transistor deck at ff (-40 C, 1.89 V, band 17, icp_trim 7, vtune 0.908 V, schematic) showed where it
fails. With the logic pins held by plain sources the operating point still failed in gmin and source
stepping. With the MMD taken out of the top it converged in source stepping, with and without the logic
attached. The MMD's TSPC stages hold their state on clocked nodes, so a divider at rest has no unique DC
state.

A two-step start was then tried by hand. The operating point was taken with the MMD out, every node
voltage of it was given to the transistor run as an initial condition (vtune and both filter nodes at the
start tune voltage), and the run started with `uic`, so that the MMD came up from zero as at power-up. That
run reached its 203 ns in about 20 minutes, counted every divider cycle right and drew 10.1 mW, but its
phase error walked from +33 ps to +418 ps over ten cycles, so the correction check failed. The tank ran
slow of the fitted curve at the start tune voltage, the same walk as at ss with the other sign. That run
started from the fitted lock voltage and not from a settling run, because the settling runs of the same
session (ss and ff) did not finish inside their 30-minute bound on a loaded machine.

The two-step start is now in the bench at every corner: `loop.rest_state` takes the operating point with
`benches/loop_rest_mmd.spice` in the MMD's place and the deck's `rest` switch, and the transistor run
starts from the 356 node voltages it prints, with uic. A plain operating point ignores .ic, so in the
first try vtune fell to 1 mV and the tank stopped; a source now holds vtune at its start voltage for that
point. The deck's `if` block then ended in `end`, which the bench's check for behavioural elements
read as a source line (its pattern ran across the line break); the check now skips control blocks and
matches within a line, with a test of both. The gap between the fitted curve and the whole top's tank had two causes, both in the benches:
every fit ran at 1.8 V (bench-supply.md), and the fit and the transistor run read the tank before its
switch nodes had settled (loop-tank-settle.md).

With both fixed, the transistor run at ff (loop bench, ff, schematic) counted every divider cycle right
and drew 10.09 mW, but its correction check failed: the top's settled tank in band 16 at 0.913 V ran
0.33 % above the fitted curve, and the error walked from -289 ps to -359 ps over nine cycles while the
model's stayed near -75 ps.
