# Lock offset from the dump buffer

The pump balances where the charge that the cascode nodes (us, ds) carry between dump and out cancels.
When dump sits a few millivolts away from out, every switch event moves that node's charge across, so
the balance point follows the buffer offset at about 1.5 ps/mV. Hand transients of the PFD and pump
with out held by a source (schematic, tt, 1.8 V, 27 C) gave balance points of -22, +4 and +28 ps at out
= 0.5, 0.9 and 1.3 V, with dump at +3, -4 and -14 mV from out. With an ideal follower in place of the
buffer the same runs gave -9.5, 0 and +0.7 ps.

Under mismatch the dump offset ranged from -5 to -19 mV over five seeds, and the balance point from +6
to +45 ps. Gate areas eight times larger in the buffer and twice its tail current reduced the buffer's
own offset with the pump off, but not the offset in lock, and the spread stayed near 40 ps. With only
the pump carrying mismatch the seeds gave +8 to +28 ps, and with only the PFD +2 to +18 ps. A narrower
PMOS cascode (less charge on us) halved the sensitivity but raised the ss mismatch to 2.9 %, so it was
not kept. The spread is still open. The next steps are a buffer with gain in its output stage, so
that dump holds within a millivolt, and switch pairs large enough that their threshold mismatch does
not move the cascode nodes.
