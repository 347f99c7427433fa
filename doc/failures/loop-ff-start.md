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

The two-step start is not in the bench yet. The open cause at both corners is the gap between the fitted
tuning curve and the whole top's tank, which a short open-loop run of the top's own tank at the start
voltage could measure before the transistor run.
