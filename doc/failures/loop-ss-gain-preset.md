# Loop: the settling run at ss with the tt gain preset

The first loop bench did not lock at ss. Its settling run ended 534 ps off, its error carried an 8-cycle
sawtooth of about 120 ps either way at FRAC 0x9000, and the 64-cycle mean of the error wandered by about
100 ps (loop bench, settling run at ss, first cut).

The sawtooth comes from the gain preset. G starts from the DTC_GAIN reset value, the tt fit (5556 in
this round), while the slow converter at ss needs 4376 (model bench at ss, G after LMS has settled), so G
is 27 % high and each residue is over-delayed in proportion. LMS at lms_mu = 7, the CTRL reset value,
moves G by about 40 words in the 2 us of the run (5556 to 5516), so the sawtooth lasts the whole run, as
it will in the IP until LMS has run for some 100 us. The preset stays the register's reset value. At ff
the converter is fast, G is 16 % low, and the sawtooth is about 70 ps either way with the other sign.

The sawtooth alone does not break lock, since the lock detector's window is 0.6 ns or more. The present
settling run at ss locks at 0.71 us, its 64-cycle mean stays within a 20 ps band from 1.43 us to the
step and ends at -6.7 ps, and the sawtooth is 233 ps peak to peak (loop bench, settling run at ss with
model/params/ss.toml of this round, run by hand with `--params`). At ff it locks at 0.71 us and settles
at 1.48 us with 137 ps peak to peak.

The wander of the first bench's mean was not reproduced, and its waves were not kept, so its cause was
not found. Three things differ from that bench: the cells of this round, lms_mu = 7 in place of 4, and
the oscillator and divider model (see loop-settle-pace.md). The first bench also required the 64-cycle
mean within 20 ps of zero, which a pump balance offset can miss while the loop is settled. The bench now
requires the mean to stay within a 20 ps band up to the step, and prints the mean it settles at as
settle_mean_error_ps.

The model must start from the sawtooth's phase at the step. The bench passed it the error of the cycle
before the step at first, one sawtooth step off, and the settling run at ss then differed from the model
by 28 % of the step in the first eight cycles. The state now carries the error of the step cycle itself
less the step, and the gap is 15 % (settling run at ss, same run, compared again).
