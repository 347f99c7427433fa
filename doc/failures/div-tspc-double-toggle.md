# div23: count flop toggled twice in one clock

## What was seen

The first transistor run of the mmd (schematic, tt, 1.2 GHz clock, modulus 11) divided by 4. The last cell's output c3 had the same period as its clock c2, so that cell toggled on both clock edges.

## Cause

In every TSPC first stage the clocked pfet was placed at vdd, above the data pfets. While the clock of a later cell is high for 1.7 ns, ab falls, its pfet turns on and connects the precharged inner node to xa. Charge sharing lifted xa to 0.69 V, which discharged ya slowly through the second stage until ab flipped back within the same clock-high phase.

## Fix

The clocked pfet is placed next to the output node (xa, xe, and x of the register and retime flops), so xa is isolated whenever the clock is high. The same run then divided by 11 with a clean c3.
