# Oscillator: divider lost at low swing when hot at ss

With an NMOS pair of w=36 and a tail of 130 units, band 31 at ss, 1.71 V and 125 C swung only 0.59 V
peak to peak at 0.35 V of tune, and div2 stopped dividing (schematic, single-point hand runs).

The core drew only 1.7 mA there with 0.24 V left across the tail, while band 31 has the lowest tank
resistance and needs more current for a full swing.

The NMOS pair is now w=56 and the tail 160 units. The same point then swung 1.1 V and divided, and the
core drew 2.2 to 3.3 mA over the corners (schematic, hand runs).
