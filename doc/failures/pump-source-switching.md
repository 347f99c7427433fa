# Switches on the source side of the cascodes

The lock offset moves with the tune voltage, because the pump switches sit between the cascodes and
out, and their gate drive shrinks near the ends of the range. As a trial the switches were moved
between the source devices and two cascodes, one to out and one to dump, so that out would see only a
cascode drain.

A hand transient of the PFD and pump with out held at 0.9 V (schematic, tt, 1.8 V, 27 C) gave a charge
slope of 34 uA instead of about 52 uA and a net charge of +10 fC a cycle at zero phase. The source node
of a 200 um cascode carries about 0.45 pF, and each 250 ps pulse spends most of its charge recharging
it, so the current reached out mostly as a slow tail between pulses. The switches were put back on the
drain side.
