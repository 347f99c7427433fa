# DTC bow cold at ss

The converter's INL was 4.9 ps at ss, 1.71 V and -40 C (signoff sim dtc, ss at -40 C, schematic), against
2.5 ps. Splitting the delay of 16 codes at the inner nodes showed the ramp itself within 1.2 ps of a line
at the slicer threshold, while the lag from the ramp crossing to the slicer output was 293 ps and bowed
by -5.6 to +2.6 ps. The ramp stood at 0.571 V when the slicer output crossed mid-rail at code 0 and at
0.652 V at code 255 (hand run `sw.py`, schematic, with device bypass on, so within about 1 ps). At 1.71 V
and -40 C the slicer's switching point leaves both kit devices near threshold, so its gain is low there
and its lag depends on the ramp slope. Twice the slicer width gave 4.6 ps, and twice the PMOS alone
5.0 ps (same hand run).

The slicer now uses nfet_01v8_lvt and pfet_01v8_lvt. The full sweep then gave the following (signoff sim
dtc, schematic; the mismatch seeds are the tt_mm models with seeds 1 to 5, run by hand with `sw.py`).

| corner | range (ns) | INL (ps) |
|---|---|---|
| tt, 27 C | 1.2226 | 0.94 |
| tt, 27 C, seeds 1 to 5 | 1.1917 to 1.2388 | 0.87 to 1.10 |
| ss, 125 C | 1.6018 | 1.93 |
| ss, -40 C | 1.3139 | 1.42 |
| ff, -40 C | 0.9864 | 1.55 |
