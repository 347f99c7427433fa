# Oscillator: varactor range lost at the corners

The first varactor of this pass was a pfet_01v8 in inversion with its channel and well tied together,
coupled to the tank and held at vdd. In band 31 it gave -6.2 % and +5.3 % of f about vdd/2 at tt, but
only +0.1 % above vdd/2 at ss, 1.71 V and -40 C, and only -1.0 % below it at ff, 1.89 V and 125 C
(schematic, single-point hand runs).

The center of the C-V curve follows the threshold, which moves it by about 0.2 V either way over corner
and temperature. With the well tied to the channel, the gate to well capacitance also rose again once the
gate came within about 0.3 V of the swinging well, so at 1.71 V the curve turned back above 1.1 V.

The wells now sit on vdd, which keeps the gate to well capacitance off the tank. The channel nodes are
held one threshold above vdd/2 by a copy of the varactor (XM30), so the center follows the threshold,
and l=0.18 raises the center where the copy can no longer follow (cold at ss). The weaker side is then
3.8 % or more in band 31 at all seven corner and temperature pairs of a hand check (schematic).
