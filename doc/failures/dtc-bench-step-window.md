# DTC bench code steps drifted out of their window at ss

The ss sweep stopped with "code step of cycle 102 missed its window after the output edge"
(signoff sim dtc, ss, schematic, before this fix). The steps at code 0 landed 0.225 ns after the
output edge instead of about 0.4 ns, and the lag fell to 0.16 ns by code 254.

There were two causes. The bench placed each step from the ideal source edge, but the two bench
inverters in front of the DTC input take 76 ps at ss against about 40 ps at tt. The probe run also
stepped its code 7 ns after the edge, while the ramp rests at the supply, and the plate step kicked the
ramp down, so the probed code-255 delay read 2.551 ns against 2.616 ns in the sweep. A hand run
(`hist.py ss`, schematic) showed code 255 after code 0 at 2.583 ns and after code 255 at 2.640 ns with
such late steps. The logic always steps the code while the ramp is held low, so this is a bench effect.

The steps are now placed from the measured input edges of the probe run, and the probe measures each
code in a cycle that follows the same code. The window check is unchanged.
