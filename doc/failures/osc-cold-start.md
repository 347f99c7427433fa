# Oscillator: no start at ss and -40 C with low tune voltage

At ss, 1.71 V and -40 C the oscillator did not start at 0.35 V of tune in bands 0 to 5 and beyond. The
kicked tank rang down from 0.37 V to 0.08 V in 9 ns, while the same bands started at 0.9 V and 1.45 V
(schematic, signoff sim osc --corner ss, temp -40).

The core drew only about 0.4 mA before oscillation. pfet_01v8 and nfet_01v8 thresholds together nearly
fill the 1.71 V supply when cold at ss, so the PMOS pair starves the core, the tank common mode sits at
0.78 V, and the varactors are deep in accumulation, where they are most lossy.

A PMOS pair of w=240 with a tail of 140 units started band 5 at 0.35 V within 8 ns, but band 31 still rang
down (schematic, ss, -40 C, single-point runs).

Both pairs are now low-threshold devices (nfet_01v8_lvt w=56, pfet_01v8_lvt w=60 l=0.35). Cold at ss a
pfet_01v8_lvt of 6 um carries 66 uA at 0.85 V against 1 uA for pfet_01v8, so the core draws 2.5 mA and
the tank sits near 0.84 V. Every band then oscillates and divides at 0.35, 0.9 and 1.45 V of tune, and
start_us is 0.146 us (schematic, signoff sim osc --corner ss, -40 C).
