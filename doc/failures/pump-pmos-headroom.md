# PMOS headroom at the top of the tune range

At ss (1.71 V, 125 C) only 0.26 V is left above out = 1.45 V for the PMOS source, its cascode and the
switch. With 10/0.5 um PMOS units (10 uA each) the kit devices needed about 0.8 V of source-gate voltage,
so both the source and its cascode sat near the triode edge. A hand DC sweep of the pump alone
(schematic, ss, 1.71 V, 125 C, ib of about 20 uA from a resistor) gave 6.0 % up/down mismatch at 1.45 V,
while tt stayed below 1 %.

Units of 40/0.5 um for the sources, 0.25 um cascodes and a cascode bias moved to leave about 0.2 V across
the sources brought the same sweep to 2.45 % at 1.45 V, and 1.85 % at ss and -40 C. This is still above
the 2 % budget at the slow corner, and the pump bench at ss (schematic, final cells) gave 2.14 %. A wider
device no longer helps, because the cascode then sits at about 0.07 V. The remaining fix is a replica
bias loop that trims the PMOS gate until a replica branch balances at the voltage of out, so that both
halves leave triode together. That loop is not in the first cut.
