# Oscillator: no start at ss and -40 C with low tune voltage

At ss, 1.71 V and -40 C the oscillator did not start at 0.35 V of tune in bands 0 to 5 and beyond. The
kicked tank rang down from 0.37 V to 0.08 V in 9 ns, while the same bands started at 0.9 V and 1.45 V
(schematic, signoff sim osc --corner ss, temp -40).

The core drew only about 0.4 mA before oscillation. pfet_01v8 and nfet_01v8 thresholds together nearly
fill the 1.71 V supply when cold at ss, so the PMOS pair starves the core, the tank common mode sits at
0.78 V, and the varactors are deep in accumulation, where they are most lossy.

A PMOS pair of w=240 with a tail of 140 units started band 5 at 0.35 V within 8 ns, but band 31 still rang
down (schematic, ss, -40 C, single-point runs). The fix is not in the cell yet, and this case stays open.
