# Oscillator: floating switch nodes of bits that are off

With pull-downs only, the switch nodes of a bit that is off were left floating. When en rose, the tank
common mode fell from 1.8 V to 1.0 V and pulled those nodes to -0.5 V, where the junctions clamped them.
They then recovered through leakage over microseconds, the off switches conducted near the negative peaks,
and the tank amplitude was still rising 0.65 us after en (schematic, tt, band 13, start-up run).

Each bit now has an inverter, and two small nfets connect its switch nodes to a vdd/2 divider while the
bit is off. The pull-downs still hold the nodes at vss while the bit is on.

The divider, the inverters and the second pull-down of each bit have since been replaced by a 100 kOhm
resistor from each switch node to its tank node and one pull-down a bit, to cut the device count. An off
node then sits at the tank voltage and moves with the tank common mode instead of against it.
