# DTC output pulse too short at long delays

The first cell released its launch node as soon as the ramp crossed, so the output fell one ramp reset
after the crossing whenever the input had already fallen. At code 255 the output stayed high for only
0.66 ns at ss and 0.84 ns at tt (hand run `quick.py`, codes 0, 128 and 255, schematic). The logic reads
q on the falling output edge and needs at least 1.6 ns. A code step that lands while the ramp is held
low can also kick the ramp back over the threshold, and the output followed the slicer directly.

The crossing is now latched in a static gate (fired_b) that only clears when launch falls, and launch
is held until the input has fallen and a hold timer started by the crossing has run out. The timer is a
long PMOS charging a small MOS capacitor. The shortest high time became 1.71 ns at ff and 2.91 ns at ss
(same hand run, schematic).
