# Pump bench took 156 CPU-minutes of a sign-off run

Sign-off makes 14 runs of the pump bench: one at each corner, six at the temperature ends for the trim
rows and five mismatch seeds at tt. Every run made every part of the bench, 9 to 14 minutes each in the
clean-clone CI run with eight runs sharing the cores. The staircase of the servo (19 reference cycles)
and the sampler trim search (110 transients of 3 ns) were the largest parts, and no row read the charge
slope, the current sweep or the start from enable at a seed, or the sampler trim at a corner once the
trim rows had moved.

## Fix

Each run now makes only the parts that its rows read, and says in its output what it left out and why.
The trim rows read a separate bench, `trim`, which is `benches/pump.py --trim` with the same cells.

| run | parts | left out |
|---|---|---|
| pump bench at a corner | oscillator gain, current sweep, enable, servo, ripple, charge slope | sampler trim |
| pump bench at a seed (SIGNOFF_SEED set) | oscillator gain, servo, ripple, sampler trim | current sweep, enable, charge slope |
| trim bench | servo, sampler trim | everything else |

Two parts are also cheaper, with no tolerance, step or resolution changed:

- The sampler deck bisects codes 0 and 31 over the whole 400 ps window, as before. Each later code starts
  from a bracket of one cell (1/512 of the window) around the point interpolated between two codes
  already found. Both ends of the bracket are checked, and it grows by doubling steps until q differs at
  its ends. It is then bisected to the same final interval of 1/2048 of the window (0.195 ps). Every
  probe lies on the grid of the whole-window bisection, so each code ends in the same interval. A code
  whose interval touches an end of the window now fails the bench, where the whole-window bisection
  returned the end.
- The servo's staircase probes -100, -10, +10, +30 and +100 ps instead of eight offsets, 13 cycles
  instead of 19. The regula falsi on the locked runs, with its tolerance of 0.1 fC a cycle, is
  unchanged.

A staircase of four offsets (-100, -10, +20 and +100 ps, 11 cycles) was tried first. At seed 2 at tt it
put the first locked run at +28.46 ps, against +27.77 ps from the old staircase, with a residual of
0.048 fC. Ripple and spur follow that residual, and the spur read -95.4 dBc against -97.5 dBc. The
inner offsets were then set 20 ps apart.

## Results

The old bench is commit 7c7fbdc and the new one commit 003e37a, both run with
`signoff sim signoff/meitune.toml BENCH --corner CORNER ... -j 1` (schematic, one run at a time) on the
shared 8-core machine. The load average was about 8 to 11 during the old runs and 11 to 13 during the new
ones. Minutes are from `run.spice` to `run.log` of each run folder, added up over the run.

| run | old (min) | new (min) | new parts (min) |
|---|---|---|---|
| tt, 27 C, pump bench | 10.38 | 6.30 | vco 0.14, dc 0.91, enable 0.13, servo 1.87, locked 1.38, slope 1.86 |
| tt, seed 1, pump bench | 10.60 | 4.97 | vco 0.26, servo 2.02, locked 1.20, sampler 1.48 |
| tt, seed 2, pump bench | 9.57 | 5.04 | vco 0.16, servo 2.06, locked 1.42, sampler 1.40 |
| ff, 125 C, trim bench (old: pump bench) | 10.82 | 4.59 | servo 1.78, locked 1.27, sampler 1.54 |
| tt, 27 C, trim bench (old: the pump bench's tt run above) | 10.38 | 4.16 | servo 1.80, locked 1.22, sampler 1.14 |

In the old runs the sampler took 2.43 to 3.94 minutes and the servo 2.44 to 2.89. With three corner runs,
five seeds and six temperature-end runs at these times, a sign-off run spends about 70 minutes on the two
benches against about 145 on the old pump bench, 48 %. Every run needed one locked run.

The sampler's decision points at all ten codes are equal to the old bench's in every digit printed, at
both seeds, at tt and at ff and 125 C, from 55 to 57 transients instead of 110. The oscillator gain, currents,
sense code, enable time and reset width are equal too.

| run | figure | old | new |
|---|---|---|---|
| tt, 27 C | lock_offset_ps (residual, fC) | 8.02 (+0.013) | 8.10 (+0.017) |
| | ripple_mv | 0.0054 | 0.0060 |
| | ref_spur_dbc | -105.4 | -104.5 |
| | small_gain_pct | 104.9 | 104.6 |
| tt, seed 1 | lock_offset_ps (residual, fC) | -1.17 (+0.017) | -1.30 (+0.009) |
| | ref_spur_dbc | -102.5 | -103.1 |
| | trim_margin_pct | 646.1 | 629.3 |
| | trim_reach_up_ps, trim_reach_down_ps, trim_step_ps | 42.19, 45.90, 3.13 | 42.19, 45.90, 3.13 |
| tt, seed 2 | lock_offset_ps (residual, fC) | 27.76 (+0.014) | 27.92 (+0.022) |
| | ref_spur_dbc | -97.5 | -97.1 |
| | trim_margin_pct | 214.3 | 210.2 |
| | trim_reach_up_ps, trim_reach_down_ps, trim_step_ps | 42.19, 47.66, 3.32 | 42.19, 47.66, 3.32 |
| tt, 27 C, trim bench | lock_offset_ps | 8.02 | 8.10 |
| | trim_margin_pct | 1425.4 | 1463.4 |
| | trim_reach_up_ps, trim_reach_down_ps, trim_step_ps | 42.77, 46.68, 3.32 | 42.77, 46.68, 3.32 |
| ff, 125 C | lock_offset_ps (residual, fC) | -10.63 (+0.041) | -10.63 (+0.041) |
| | trim_margin_pct, trim_step_ps | 68.3, 2.54 | 68.3, 2.54 |

The lock offsets differ by at most 0.16 ps, well inside the servo's tolerance of 0.1 fC, which is about
2 ps at 50 uA. At ff and 125 C both staircases bracket the balance between -100 and -10 ps with the same
charges, so the runs are the same. The ripple follows the residual charge that the servo leaves, by
about 0.13 uV for every 0.001 fC at tt (three locked runs at tt), so the spur can move by several dB
within the tolerance. The trim margin follows the lock offset through the trim offset, most steeply
where that offset is small, as at tt (3 ps).
