# Sense: the pump trim stopped a code short at ss and 125 C

Once the fits ran at the corner's supply (bench-supply.md), the model bench at ss (1.71 V) gave a
narrowest closed-loop bandwidth of 1.18 MHz against the 1.2 MHz floor: band 9 at 1.045 V and 125 C, the
far end of the temperature sweep, with icp_trim 2 (model bench, ss, schematic fits).

Cause: the sense cell compares the replica drop I R with a tap at 0.286 vdd below vdd, so its target
falls with the supply. At ss, 1.71 V and 125 C the target was 0.489 V, and I R at code 3 (eight units of
5.2 uA through 11.8 kOhm) came to about 0.49 V, just above it, so the successive approximation kept
code 2, one unit in eight short.

Fix: the divider has ten units of 43 kOhm with the tap three from vdd (0.3 vdd), in place of fourteen
of 31 kOhm with the tap four from vdd. Its current stays near 4 uA. Model bench with the new cell,
schematic fits, with the fit's first oscillator segment still 80 ns:

| corner | bw_min_mhz | bw_max_mhz | peaking_max_db | jitter_ps (estimate) |
|---|---|---|---|---|
| tt | 1.411 | 2.305 | 1.08 | 1.80 |
| ss | 1.353 | 2.815 | 0.88 | 2.61 |
| ff | 1.300 | 2.249 | 1.47 | 1.23 |

With the fit's tank read after it settles (loop-tank-settle.md), the loop bench at each corner gave
(model figures, schematic fits):

| corner | bw_min_mhz | bw_max_mhz | peaking_max_db | jitter_ps (estimate) |
|---|---|---|---|---|
| tt | 1.458 | 2.517 | 1.06 | 1.83 |
| ss | 1.621 | 2.915 | 0.78 | 2.60 |
| ff | 1.278 | 2.340 | 1.49 | 1.25 |

The target still scales with vdd, so the bandwidth moves about 5 % either way with the supply; the
cell has no reference that does not.
