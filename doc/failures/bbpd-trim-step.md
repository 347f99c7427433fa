# Sampler trim step over 5 ps at ss and -40 C

The row trim_step read 5.47 ps at ss and -40 C (pump bench, schematic, no mismatch,
`signoff sim signoff/meitune.toml pump --corner ss --at temp=-40 --samples 0`). The decision points were
the following, as feedback lag in ps:

| code | 0 | 1 | 2 | 3 | 4 | 7 | 8 | 15 | 16 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|
| decision (ps) | -65.14 | -59.67 | -55.18 | -50.29 | -45.41 | -30.96 | -26.27 | 7.13 | 12.01 | 83.69 |

Every step was 4.5 to 5.5 ps there, so the unit itself was too large and no carry was at fault. The dtc
bench gave at most 3.41 ps at the same corner, because it times the trim node's own mid-rail crossing. The
pump bench takes the step from the decision point, which follows the trim node only after its slow edge
has passed the first inverter, and there each unit counted about 1.5 times as much. The gap between the
two measures was not traced further.

## Fix

The 31 trim capacitors are now 0.3 um long instead of 0.42 um, which cuts each unit's gate area to 0.71
of what it was. The 31 units of the clock-path copy got the same length, so the clock still sees the
same RC as the data path and the decision point keeps following the trim over corners. The resistors
are unchanged, because the step is set by poly in series with the drive inverter, and a lower resistor
gives the inverter a larger share.

A lower resistor was tried first, with the same 0.42 um units (res_high_po 2 um long instead of 3 um in
both paths). It gave steps of 3.51 to 4.11 ps at ss and -40 C, which left less room than the shorter
unit (hand run of `benches/pump_sampler.spice` with the kit's ss corner, schematic, no mismatch).

## Results

Steps before the change come from hand runs of `benches/pump_sampler.spice` (schematic, no mismatch), at
ss and -40 C from the pump bench itself. Steps and margins after the change come from
`signoff sim signoff/meitune.toml pump --corner tt,ss,ff --at temp=-40,125 --samples 0 -j 2`. Reach is how
far the decision point moves from code 16 to code 31 (up) and to code 0 (down).

| corner | temperature (C) | step before (ps) | step after (ps) | reach up, down after (ps) | trim margin after (%) |
|---|---|---|---|---|---|
| tt | -40 | 4.88 | 3.71 | 44.1, 48.2 | 633 |
| tt | 125 | 4.10 | 2.93 | 40.8, 44.7 | 251 |
| ss | -40 | 5.47 | 3.52 | 49.2, 52.5 | 714 |
| ss | 125 | 4.69 | 3.32 | 46.5, 51.2 | 1204 |
| ff | -40 | 4.49 | 3.52 | 36.7, 41.2 | 127 |
| ff | 125 | 3.71 | 2.54 | 35.7, 38.9 | 68 |

The reach fell by about 31 %, and the decision point at code 16 moved 4 to 7 ps later in feedback lag. The
worst nominal margin is now 68 % at ff and 125 C, where the pump balances 10.6 ps early and needs 20.1 ps
of reach down. The decision points of the hand run before the change give 225 % there with the same
balance offset. Note that a step is read from a bisection of 0.2 ps, so each step
above can be off by about 0.4 ps.

Over five mismatch seeds at tt and 27 C the margin was 214 to 1007 % and the step 3.12 to 3.52 ps
(`signoff sim signoff/meitune.toml pump --corner tt --samples 5 -j 2`, which also gave 3.32 ps and
1425 % without mismatch).

The dtc bench was run at tt and at ss and -40 C with `--samples 0`. The range was 1.223 and 1.314 ns,
the INL 0.93 and 1.42 ps, polarity held, hysteresis 0, and the sampler resolved in 0.66 and 1.27 ns.
Its trim node steps were 2.13 to 2.40 ps and its reach at least 32.4 ps. The check that q holds through
the cycle (bbpd_q_held) read 0 at both, and at ss and -40 C it had read 1 before the change (see
bbpd-hold-glitch.md). The dtc bench's five mismatch seeds, the crossing ff_high_rc (5.66 ps before the
change) and the loop and model benches were not run after the change.
