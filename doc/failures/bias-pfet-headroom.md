# PMOS headroom in the bias core

The first core had 10/2 um PMOS devices for its mirror pair. In a hand operating-point run of the core
alone (schematic, tt, 27 C, 1.8 V, resistor length 30 um) vbp sat at 0.51 V, so the PMOS diode took
1.29 V of source-gate voltage. The kit pfet_01v8 read a threshold of 1.05 V at that size. With the NMOS
gate at 0.75 V, XM2 was left with about 0.4 V of drain headroom at 1.8 V, and it would have lost most of
that at 1.71 V and -40 C, where both thresholds rise.

The cause is the high pfet threshold of the kit, which a long, narrow device makes worse.
The fix was wider, shorter PMOS devices: 20/1 um for the core pair and 40/1 um for each output. The
same hand run then gave vbp = 0.67 V, a source-gate voltage of 1.13 V, at the same current.
