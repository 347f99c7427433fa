# Sign LMS regressor at near-integer words

With the regressor r - 1/2, the gain loop ran away at words close to an integer. Started 10 % high
(198 steps against a true 180), G rose to the top of its range (512 steps) within 100,000 edges at
0x8042 and within 80,000 edges at 0x8148. These figures come from the Python mirror of the RTL in
`tb/test_regressor.py` (lms_mu = 7, sampler stand-in with 0.3 ps of noise), not from a schematic.

The cause is the loop itself. Its error transfer is a second-order high-pass, so a residue that
ramps slower than the bandwidth is tracked away, and what reaches the sampler is the transient after
each wrap. Below the bandwidth that transient is close to 180 degrees out of phase with r - 1/2, so
the update has the wrong sign. At 0x8148 the runaway appeared only with the offset loop running. An
earlier version of the script held the trim at mid-scale and converged there (G 180.2 steps), so a
model that leaves out the offset loop can hide the fault.

The fix is the regressor x[k] = r[k] - r[k-1]. Its large term is the wrap itself, whose sign does
not depend on the loop phase. In the same runs G ended at 180.2 steps at 0x8042 and 180.1 steps at
0x8148. `dtc_lms` uses this regressor, and the cocotb case `near_integer_word` checks it on the RTL.
