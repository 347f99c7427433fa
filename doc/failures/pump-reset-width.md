# Reset pulse after the switch change

Widening the PMOS pump switches from 4 to 16 um quadrupled the load on the up and upb drivers of the
PFD. A hand transient of the PFD and pump near balance (schematic, ff, 1.89 V, -40 C, out held at
0.9 V) then gave an up pulse only 104 ps wide at vdd/2, below the 150 ps that the reset delay must
give.

The up and upb drivers were doubled (4 um pull-down against a 2 um pull-up), which keeps their low
crossing. The same run then gave 153 ps at ff, 209 ps at tt and 285 ps at ss. Quadrupling them gave
167 ps at ff but moved the balance point at ss to +18 ps, so the doubled size was kept.
