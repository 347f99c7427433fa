# DTC bow after the fixed load was removed

Without the fixed ramp load, the ramp slope varies by about 3.5 times over the codes, and the
threshold inverter lag bowed the delay by about 1.9 ps each way. The full sweep gave an INL of 2.68 ps
at tt (hand run `dtc.py --dir h_tt`, schematic), above the 2.5 ps limit.

The plate drivers were made four times weaker (bit 7 NMOS 13.44 um instead of 53.76 um), keeping
an equal plate time constant in bits 2 to 7. The plate bounce then takes off a delay that grows as the
share of on-state charge does, which has the opposite curvature to the inverter lag. The residual over
17 codes fell from 1.56 ps to 0.51 ps (hand run `quick.py tt`, schematic), and the full sweep gave
1.14 ps (signoff sim dtc, tt, schematic). The d pins now load the logic with less gate area as well.
