# DTC INL from the bit steps reads high at ss, ff and one seed

The dtc bench builds the INL from the steps of the bits alone and a bow fitted to eight mixed codes
(`doc/dtc-linearity.md`). Against the full sweep it read 1.015 ps for 0.924 ps at tt and came within
0.12 ps at four of the five mismatch seeds, but read 2.466 ps for 1.937 ps at ss, 1.947 ps for 1.547 ps
at ff and 1.207 ps for 0.873 ps at seed 5 (signoff sim dtc and dtc_sweep, schematic). That is outside
the 0.25 ps that the two forms were to agree within.

At the same codes both runs give the same delays within 0.01 ps, and no bow brings the table below
2.45 ps at ss. The converter's delay is not a quadratic function of the charge its bits add, mostly
through the ramp and the slicer. With the plate drivers replaced by ideal sources, the table still
missed code 127 by 2.04 ps at ss (hand run, scratch copy of the cell, schematic). At ss codes 0 to 3 sit about
0.9 ps above a binary fit over all codes, and code 0 0.41 ps above it at seed 5, and every step measured
from code 0 carries that offset into each code.

This is not fixed. The bit form reads high wherever it misses, and the worst seed of dtc_inl_mismatch
reads 1.207 ps from the bit steps against 1.102 ps from the sweep. `make dtc-sweep` gives the sweep's
INL at any corner or at the seeds.
