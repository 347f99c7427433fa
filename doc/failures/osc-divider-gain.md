# Divider: latches without enough loop gain

The first div2 had 600 Ohm loads and w=4 latch pairs. With the oscillator running at 2.95 GHz its outputs
showed only 0.13 V of common ripple and no division (schematic, tt, band 16).

The hold pair gain (gm times the load) was about 1.5, too little to regenerate within half a clock cycle.
A noiseless simulation also leaves the ring at its symmetric balance point unless something unbalances it.

The loads are now 1 kOhm and the latch pairs w=6, which gives 0.81 V single-ended swing and division by two
at 1.48 GHz out (schematic, tt). The bench starts every run with a small offset on ip and in, and the
start-up run adds 1 fF on ip, so that the divider leaves its balance point.
