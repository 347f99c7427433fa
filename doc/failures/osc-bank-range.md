# Oscillator: first bank range too wide and too high

The first tank (2 nH coil, 100 fF bank unit, 16 um switch per unit) tuned from 2.46 GHz at code 31 to
4.27 GHz at code 0 (schematic, tt, 0.9 V tune), a capacitance ratio of 3.0 against the 1.72 needed.

The fixed capacitance of the core was far below the estimate, so the bank dominated the tank. The coil is
now 2.83 nH, the bank unit 68 fF with a 24 um switch, the varactor larger, and 0.3 pF of fixed MIM sits on
each node. The bands then span 2.10 to 2.71 GHz at 0.9 V tune (schematic, tt, osc bench).

With the inversion varactors of the second pass, the unit is 67 fF, 130 fF sits across the tank, and
the bands span 2.10 to 2.77 GHz at 0.9 V tune (schematic, tt, 27 C, single-point hand runs).
