# Leakage through the buffer input select

In the first pump the buffer input was switched between out and the vdd/2 divider by two transmission
gates, and the divider switch sat at its bottom end. With preset low the divider node rose to vdd, and the
open gate between it and the buffer input leaked into out through the closed gate. A hand DC sweep of the
pump alone (schematic, ff, 1.89 V, 125 C, up and dn idle) gave 35 nA at 0.9 V and 93 nA at 0.35 V against
the 10 nA budget.

The cause is the full supply across an open kit switch at the hot fast corner. The fix is a tee switch on
the divider side, whose middle node is parked on dump while preset is low. The open gate next to the
buffer input then sees only the buffer offset of a few millivolts. The same sweep then gave 0.01 nA.
