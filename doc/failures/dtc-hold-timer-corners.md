# DTC output high time short at ff, then a slow ramp at ss

At ff (1.89 V, -40 C) the output stayed high for only 1.33 ns at code 255, against the 1.6 ns that
the logic needs (signoff sim dtc, ff, schematic). The hold timer sets the high time at long delays,
and its long PMOS is much faster cold than hot. Raising the timer capacitor from 1 to 1.5 um gave
1.62 ns at ff but 3.56 ns at ss (hand runs `hist.py`, schematic). At ss the ramp then had only 2.8 ns
to recover after a code-255 cycle and started the next one 6 mV low, which shortened that delay by
12 ps and made the delay depend on the previous code.

The timer capacitor is now 1.7 um and the ramp PMOS is two 8 um units. The high time became 1.76 ns
at ff and 3.88 ns at ss, and the code-255 delay after codes 0, 128, 254 and 255 agreed within 0.3 ps
at ss (same hand runs, schematic).
