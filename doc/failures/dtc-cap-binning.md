# DTC capacitor units did not scale with fingers

Scaling each bit capacitor by its finger count (w and nf both times 2^k) gave unequal units. An AC
check of the gate capacitance per finger at 1.35 V (hand run `capscale.sp`, tt, schematic) showed
3.51 fF on and 0.92 fF off for one finger, but 3.56 fF on and 1.37 fF off for four fingers, while 16
to 128 fingers all gave 3.51 fF and 0.87 fF. The kit's nfet_01v8 model picks its bin by the total
width, so small multi-finger devices fall into other bins. Bits 0 to 3 are now repeated single-finger
units and bits 4 to 7 are repeated 16-finger units, which share one bin. The same check showed that a
total width of 5 to 7 um with fingers (6.72 um, nf 4 or 8) stops the simulator with a negative
mobility, so no device uses that range.

A later check of the charge taken over the real ramp swing (1.8 V to vdd/2) rather than the capacitance
at one bias showed that single-finger devices of 0.84 to 6.72 um simulate without the error and match
the 16-finger units within 0.4 % per 0.84 um at tt, ss and ff (hand run `capq`, schematic). Each bit is
now one device.

Those 16- to 128-finger devices still took their bin from the total width and were evaluated at a
0.84 um finger, outside that bin's fit. Bits 4 to 7 are now 2, 4, 8 and 16 repeated single-finger
units of 6.72 um, the same device as bit 3, and no device in the cell has fingers narrower than 7 um.
