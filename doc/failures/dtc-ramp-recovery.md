# DTC ramp did not recover between edges

The first schematic had a 1.5 um PMOS in the ramp driver. At tt the delay was strongly compressive:
code 128 added 688 ps over code 0 and code 255 only 1155 ps (hand run `static.sh tt`, codes 0, 1, 128
and 255, schematic). The ramp node started the next cycle at 1.71 V instead of 1.8 V at code 192,
because the weak PMOS left a slow tail on a load of up to 1 pF, and the start voltage then depended on
the code. The ramp PMOS was raised to 8 um (four fingers). The ramp node now reaches the supply well
before the next edge, and the in-to-ramp delay became linear within 0.5 ps at codes 0, 64, 128, 192
and 255 (same hand run, schematic).
