# mmd: div high pulse one clk period too long

## What was seen

In the first run of benches/divider.spice (schematic, tt, 1.2 GHz), the div output stayed high for 3.357 ns, which is 4.03 clk periods. That is above half the shortest cycle (4 clk periods at modulus 8, 3.333 ns).

## Cause

The retime flop sampled only c3, the last cell's count output, which is high for exactly 4 clk periods. The rising and falling delays of the output stage differ by about 23 ps, so the pulse came out longer than half of the modulus-8 cycle.

## Fix

The retime flop now samples c3 and (c1 or c2), which is high for 3 of those 4 periods, with the same rising edge. The next run gave 2.52 ns (3 clk periods) at tt, ss and ff.
