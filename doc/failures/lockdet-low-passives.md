# Lock window narrow at ss with low passives

At ss, 1.71 V and 125 C with low resistor and capacitor corners, the window was 0.54 ns leading and 0.66 ns
lagging, below the 0.6 ns that the lock detector must keep (schematic, lockdet bench, crossing run
ss_low_rc in `doc/crossings.md`).

The window is the detector's delay less the time from an edge to the end of its PFD pulse. That time is gate
delay (PFD clock to output, reset AND and reset delay) and grows from 0.37 ns at ff to 0.68 ns at ss, while
the delay was mostly two RC stages, which follow the passive corner and not the transistors. Slow
transistors with fast passives therefore left the least window.

Each chain now starts with eight inverters of the PFD reset path sizes, and the two RC resistors are
about 11 kohm instead of 15 kohm. In runs of the lockdet bench with only that cell changed (schematic),
the window was 0.65 and 0.69 ns at ff, 0.95 and 1.00 ns at tt, 1.26 and 1.37 ns at ss, 1.37 and 1.45 ns at
ss and -40 C, 0.72 and 0.83 ns at ss with low passives and 1.14 and 1.22 ns at ff with high passives
(leading and lagging).
