# Oscillator: varactor Q in one wide device

The first varactor on each tank node was a single pfet_01v8 of w=300 l=0.5 nf=60. The oscillator would not
start below about 0.65 V of tune, and an AC run of the tank at 0.35 V showed a net positive resistance of
1.2 kOhm across it (schematic, tt, band 16).

The kit model gives every instance a fixed body resistance of 50 Ohm (rbodymod = 1), whatever its width or
finger count. In accumulation the whole gate capacitance charges through that resistor, so the Q of one
instance falls as its capacitance rises. A single finger of w=5 l=0.5 gave Q = 150 at 2.4 GHz, and the
w=300 nf=60 device gave Q = 2.5 to 4 (schematic, tt, AC at 2.4 GHz).

The varactor is now 80 instances of w=7 l=0.5 on each node, each with Q of about 107, and every band starts
at every tune voltage (schematic, tt, osc bench).

The varactors have since moved to inversion, with their wells on vdd and their channels coupled to the
tank (osc-varactor-center.md). The channel charge then does not pass the body network, so two wide
devices a side replace the 160 small ones.
