# Sampler trim could not cover the pump offset

The 4-bit trim loaded its inverter output with switched MOS capacitors, so each step moved with the
inverter's drive. Over 16 codes it stepped 3.0 ps at ff and -40 C but 5.7 ps at ss and 125 C, with
7.6 ps at the 7 to 8 transition, and spanned 46 ps at ff (hand run `trim.py`, schematic, with device bypass on, so approximate, see
dtc-bench-bypass.md). A step of
at most 5 ps at ss then leaves too little span at ff, even with 5 bits.

The reference now charges the trim node through a 4 kohm res_high_po, which varies about 1.3 times
between those corners against about 1.85 times for the transistor. The 31 trim capacitors are repeated
unit devices, and every plate driver has 0.42 um for each unit it switches, because plates on weaker
drivers bounced with the node and made codes 3 to 4 about 0.7 ps short. The steps became 2.6 to 2.9 ps at
ff and -40 C and 3.5 to 3.8 ps at ss and 125 C (hand run `tr3.py`, schematic, bypass off).

The slow edge moved the decision point with the corner, so the clock passes a copy of the same
resistor into a node loaded by 20 units held on and 11 held off, and data passes two more inverters to
match the amplifier's own delay in the clock path. The sampler check of the dtc bench then gave the
following (schematic, no mismatch; tt at 27 C from signoff sim dtc, the rest from the same check run
by hand with `tr3.py`). Reach is how far the decision point moves from zero lead at trim 0 and at
trim 31.

| corner | step (ps) | span (ps) | decision at trim 16 (ps) | reach at trim 0 and 31 (ps) |
|---|---|---|---|---|
| tt, 27 C | 3.09 to 3.32 | 98.8 | -1.9 | 53.0, 45.8 |
| tt, -40 C | 3.01 to 3.16 | 95.3 | -4.1 | 53.5, 41.9 |
| tt, 125 C | 3.28 to 3.52 | 105.0 | -1.1 | 55.4, 49.6 |
| ss, 125 C | 3.52 to 3.81 | 113.2 | 0.1 | 58.8, 54.4 |
| ss, -40 C | 3.20 to 3.41 | 102.3 | -5.5 | 58.7, 43.7 |
| ff, -40 C | 2.64 to 2.93 | 86.2 | 3.1 | 41.5, 44.7 |
| ff, 125 C | 2.95 to 3.16 | 94.8 | -2.1 | 51.0, 43.7 |
