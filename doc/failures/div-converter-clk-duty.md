# cml2cmos: clk duty cycle at ss and -40 C

## What was seen

With the cross-coupled pair removed, a hand run of the converter and mmd (schematic, ss, 1.71 V, -40 C, 0.25 V swing on each input) gave a clk duty cycle of 45.5 %, at the edge of the 45 to 55 % window. clkout read 50.9 % in the same run.

## Cause

clk was taken straight from a 1.5/3 um predriver that also carried the MMD clock load. At this corner its slow and unequal edges moved the mid-supply crossing.

## Fix

clk now has its own 3/6 um driver after the predriver, as clkout does. The same run gave 52.0 % on clk and 50.9 % on clkout.
