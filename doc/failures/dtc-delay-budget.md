# DTC delay at code 255 too long for the MMD

The MMD reads its modulus bits up to 3.75 ns after its own edge, so the DTC delay at code 255 may not
exceed 2.8 ns at ss. The first cell took 3.83 ns there, with 1.90 ns at code 0 (hand run `quick.py ss`,
schematic). The fixed ramp load of four 16-finger units and the off-state charge of the bit units made
the code-0 ramp nearly as long as the range, and everything scales by about 1.7 between ff and ss.
Because the range must stay above 0.9 ns at ff, only the code-0 part could shrink.

The fixed load was removed and the ramp NMOS was widened from 1 to 1.17 um. A charge check over the
real swing (1.8 V to vdd/2, hand run `capq`, schematic) showed that single-finger units of 0.84, 1.68,
3.36 and 6.72 um and 16 to 128 fingers of 0.84 um all hold the same charge per 0.84 um within 0.4 % at
tt, ss and ff. Each bit is now one device. The code-255 delay fell to 2.66 ns at ss, with 0.98 ns of
range at ff (hand run `quick.py`, schematic).
