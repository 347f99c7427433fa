# Drawn oscillator core

The core of `cells/vco.spice` is drawn by `layout/vco.tcl` in batch Magic from the kit's device
generators, and `make layout` writes `build/layout/vco.gds` with its .mag views in about 3 s. Every
device is placed at the schematic's size, so the drawn core matches the schematic without any change to it.

## Floorplan

The devices are stacked in one column on the tank axis, with a routing channel on each side. Each device
carries its drain, source and gate out on second metal to a vertical third metal track of its net, and
each capacitor carries its plates out on fourth metal. The outp side and its bank parts sit left of the
axis and the outn side mirrors them on the right, so both tank nodes see the same wiring.

- The cross-coupled NMOS and PMOS pairs are single fingers in one row each, ABBA-interleaved so that
  the row is the same under a swap of the two sides, with a dummy at each end tied to the guard ring.
  The PMOS row (8 fingers a side) is common-centroid, and the NMOS row (7 a side) is off by a seventh
  of a finger.
- The bank bits follow the pairs from the smallest bit down. Each bit has its switch on the axis, its
  pull-down below, and its two resistors and two plates mirrored about the axis.
- The tail source and enable switch sit just above the pairs, and the varactors, channel bias and tail
  filter below the bank. The 22 filter plates of half stand in two outer columns.
- outp and outn leave the top of their tracks on 4 um of fifth metal toward the coil, which stays a pi
  model outside the cell. Every port is labelled on its track in the top cell.

## Results

The figures come from `signoff run signoff/vco.toml` in the clean-clone CI run of fab245f (SIGNOFF PASS,
8 cores).

| check | result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | 0 errors (22 s) |
| LVS, Magic and Netgen | circuits match uniquely (6 s) |
| extraction, capacitance only | 4156 fF of wiring in all (6 s) |
| area | 120,210 um2 |
| vco_cover, extracted core at 3 corners and both temperature ends | 115.1 MHz worst (ff, 125 C), at least 0 |
| planted layout slip (`tests/faults/vco_gate_via.patch`) | fails lvs |

The extracted tank nodes carry 413 fF (outp) and 403 fF (outn), summed from the capacitors on each node in
`build/extracted/vco.spice`. The separate fingers of the pairs add junction capacitance that the schematic's
shared diffusions do not have. With the 130 fF plate across the tank in place, this wiring put 2.4 GHz in
band 4 at tt. The plate is gone, and the wiring stands in for it (doc/failures/vco-extracted-band-plan.md):
the extracted bands now run from 1.90 GHz (band 31 at 0.35 V, ss, 125 C) to 2.94 GHz (band 0 at 1.45 V,
ff, -40 C), and the model bench's searches lock in bands 4 to 19 over the corners and temperature ends
(model bench in the same CI run, extracted vco).

The loop's benches simulate this extraction: `make extract` writes it with `signoff extract` and joins
identical fingers on one line with m (`layout/join.py`, doc/failures/loop-extracted-core.md), and
`signoff/meitune.toml` gives the result to sign-off as the vco's extracted netlist.

## Band cover bench

`benches/vco.py` runs `benches/vco.spice` on the extracted core with the coil's pi model, the divider as its
load and the tail fed from the bias cell. It probes the tank common mode and the varactor drops in bands 0 and 31
as `benches/osc.py` does, predicts from 1/f^2 which bands centre near 2.34 to 2.46 GHz, and sweeps those at
0.35 and 1.45 V. cover_margin_mhz is the least distance, over the window in 1 MHz steps, from a frequency to
the nearer end of the best band around it. A band left out can only lower the figure. By hand, run
`signoff extract signoff/vco.toml vco` first, since the bench reads `build/extracted/vco.spice`.
The six runs of sign-off take 2.1 to 3.1 minutes each.

## Resistance bench

Sign-off simulates the capacitance-only extraction, which hides the series resistance of the tank and
supply wiring. `benches/vco_rc.py` runs the same GDS on both extractions at tt and at ss (1.71 V, 125 C)
and compares them. It takes the capacitance-only netlist from sign-off, extracts the RC netlist itself
with `signoff extract` on a copy of `signoff/vco.toml` that sets `parasitics = "rc"` on the vco cell, and
passes both through `layout/join.py`. On the RC netlist every finger sits on pieces of its own, so no
finger is joined there.

| run | deck | what it gives |
|---|---|---|
| passive tank | `benches/vco_rc_tank.spice` | two-port admittance at 2.4 GHz with the cross-coupled pairs left out and the tank held at vdd/2, in bands 0, 16 and 31 at 0.35 and 1.45 V |
| start | `benches/vco_rc_start.spice` | band 16 at 0.9 V for 12 ns after a 20 mV kick, with a 0 V probe in each enable finger and the device terminals saved |
| bands | `benches/vco.spice` | bands 0, 16 and 31 at both tune ends for 9 ns, counted from 4 ns |

Each netlist runs these five decks, two ngspice processes at a time, with KLU and the trapezoidal method.
A run counts as oscillating when its last nanosecond swings at least 100 mV. The rows below hold the RC
figures against the capacitance-only ones.

| row | figure | limit |
|---|---|---|
| vco_rc_tank_q | tank Q (RC) as a share of capacitance-only, least of the six tank points | at least 80 % |
| vco_rc_amplitude | swing (RC) as a share of capacitance-only, least of the seven runs | at least 90 % |
| vco_rc_tail | tail current gap, start run | at most 5 % |
| vco_rc_band_frequency | largest frequency gap of the six band points | at most 1 % |
| vco_rc_supply_drop | vdd pin to the PMOS pair's sources (RC) | at most 20 mV |
| vco_rc_ground_drop | vss pin to the enable switch's and mirror's sources (RC) | at most 20 mV |
| vco_wiring_cap_balance | outp against outn, summed wiring capacitors (capacitance-only) | at most 1 % |
| vco_wiring_loss_balance | outp against outn side conductance of the passive tank (RC), largest of six | at most 3 % |

band_gap_pct is printed only when the RC core oscillates at all six band points, so a core that does not
start leaves that row without a value. Note that the drops are zero by construction on the
capacitance-only netlist, where every device terminal sits on the pin's own node.

On the present drawing the bench reads as follows (signoff sim, one run a corner). The design review
measured the same drawing at tt with its own benches.

| figure | tt, capacitance only | tt, RC | ss, capacitance only | ss, RC | review at tt, C and RC |
|---|---|---|---|---|---|
| passive tank Q, band 0 at 0.35 V | 36.8 | 1.55 | 31.6 | 1.52 | 37 and 1.5 |
| varactor span of band 31 | 24.4 % | 3.70 % | 22.6 % | 2.32 % | 24 and 3.7 % |
| swing after 12 ns, band 16 at 0.9 V | 2.08 V | 0.26 mV | 1.51 V | 0.32 mV | 2.07 V and 1.2 uV |
| tail current | 2.75 mA | 1.09 mA | 2.39 mA | 1.04 mA | 2.5 to 2.8 and about 1.0 mA |
| foot above vss | 38 mV | 178 mV | 49 mV | 176 mV | 33 and 152 mV |
| enable switch sources above vss | 0 | 112 mV | 0 | 106 mV | 95 mV (RC) |
| PMOS pair sources below vdd | 0 | 30 mV | 0 | 28 mV | 52 mV (RC) |
| outp against outn wiring | 413.0 and 402.7 fF | 1496 and 1370 fF, 14.58 and 13.35 mS | 413.0 and 402.7 fF | 1526 and 1398 fF, 15.22 and 13.88 mS | 413.0 and 402.7 fF, 1422 and 1281 fF, 13.97 and 12.81 mS |

The RC core does not start at either corner, and all eight rows are open in `signoff/pending`. Its
residual swing is a ring near 9 GHz, which falls only from 0.39 to 0.13 mV over 11 ns at tt, while the
2.4 GHz ring falls below 1 uV within 3 ns of the kick. A corner run takes about 100 s on two cores, of
which 13 s are the RC extraction.
