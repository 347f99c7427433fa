# Drawn oscillator core

The core of `cells/vco.spice` is drawn by `layout/vco.tcl` in batch Magic from the kit's device
generators, and `make layout` writes `build/layout/vco.gds` with its .mag views in about 3 s. Every
device is placed at the schematic's size, so the drawn core matches the schematic without any change to it.

## Floorplan

The tank runs on two trunks, outp left of the axis and outn right of it, each 20 um of fourth metal with
fifth metal over it and a via array across their whole width. The trunks run from the top edge, where outp
and outn leave on fifth metal toward the coil, down the device column to the last coupling plate. The coil
stays a pi model outside the cell.

- Every bank plate and coupling plate stands with its top plate against its trunk, joined along its whole
  side, so both capacitor columns sit at the same distance from the axis. The right column is the left one
  flipped.
- Each bank bit is one row. Its switch sits on the axis, and each switch node runs on third metal from its
  plate's bottom plate over its half of the switch, so a plate, its strap and its switch are side by side.
  The pull-down sits under the switch and the two resistors beside it, one a side.
- The varactors are 36 rows of 2 um fingers, nine rows a device, interleaved chanp, chann, chann, chanp
  and again, beside the coupling plates. Each row's channel lands on third metal across the row and runs
  to a spine along its side's plates, and the plates' bottom plates and the gaps between them are one
  sheet of third metal up to the spine. The gate joins of neighbouring rows are tied across the gap
  between them on second metal, so the varactors' differential current crosses between rows in place of
  running along the gate lines. The rows share one well, tied on the right of each row; an open vdd stub
  of the same length on the left gives the outp trunk the same crossings as the outn trunk.
- The cross-coupled rows sit at the top. Each finger lands its drain on a third and fourth metal strap,
  the A side's over the lower half of the row and the B side's over the upper half, and its gate on the
  other side's strap. Past the row's ends the straps widen on fourth metal into the trunks. The common
  source runs along the middle of the row and leaves at both ends.
- The tail source sits under the NMOS row, joined to the pair's source at both ends, and the enable switch
  under it on short third metal risers. The mirror's input device shares the enable switch's ground strap.
- Every other net runs out on second metal to a vertical third metal track in a channel outside each
  trunk. Both channels carry the same track list, and the gates of the bank switches, tail and enable leave
  to both sides. The 22 filter plates of half stand in two outer columns.

The supply reaches the pairs on an 8 um strap above the PMOS row and leaves the enable switch on an 8 um
ground strap under it, second metal over the whole width and third metal inside the trunks. Both straps
run to the cell's left and right edges, where vdd and vss are labelled, and join the supply tracks, which
are joined again at the bottom. Every strap and via array of the DC path is sized in `layout/vco.tcl` for
3.0 mA, the largest tail current, against the kit's average current limits. The kit's LEF states those at
90 C only, so the script takes them to 125 C with Black's equation (0.9 eV, current exponent 2, a factor of
0.28) and prints each strap's current beside its limit when it runs.

## Results

The figures come from `signoff run signoff/vco.toml` in the clean-clone CI run of 4fa1c5f (8 cores), which
ends SIGNOFF OPEN with the five resistance rows below on the pending list.

| check | result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | 0 errors (25 s) |
| LVS, Magic and Netgen | circuits match uniquely (8 s) |
| extraction, capacitance only | 6176 fF of wiring in all (7 s) |
| area | 135,574 um2 |
| vco_cover, extracted core at 3 corners and both temperature ends | 111.2 MHz worst (ff, 125 C), at least 0 |
| planted layout slip (`tests/faults/vco_gate_via.patch`) | fails lvs |

The extracted tank nodes carry 561.4 fF each (outp and outn), summed from the capacitors on each node of
the capacitance-only netlist by the `vco_rc` bench. The 20 um trunks and the 36 varactor rows put more
wiring on the tank than the first drawing's 413 and 403 fF, and the bands sit lower: they run from
1.846 GHz (band 31 at 0.35 V, ss, 125 C) to 2.698 GHz (band 0 at 1.45 V, ff, -40 C) in the osc bench, and
the model bench's searches lock in bands 0 to 12 over the corners and temperature ends, 8 of the 12 at ss
in band 0 (osc and model benches in the CI run of 4fa1c5f, extracted vco; band_plan_top in
`signoff/pending`).

The loop's benches simulate this extraction: `make extract` writes it with `signoff extract` and joins
identical fingers on one line with m (`layout/join.py`, doc/failures/loop-extracted-core.md), and
`signoff/meitune.toml` and `signoff/vco.toml` give the result to sign-off as the vco's extracted netlist.
A finger whose drain and source are one net (the varactors and the end dummies) gets its drain's strip as
its source as well, since Magic's netlist counts such a net's diffusion one and a half times
(doc/failures/vco-extracted-diffusion.md). `make extract` fails unless every net's drain and source
diffusion in the joined netlist equals the drawn total in the GDS (`layout/diffusion.py`).

## Band cover bench

`benches/vco.py` runs `benches/vco.spice` on the extracted core with the coil's pi model, the divider as its
load and the tail fed from the bias cell. It probes the tank common mode and the varactor drops in bands 0 and 31
as `benches/osc.py` does, predicts from 1/f^2 which bands centre near 2.34 to 2.46 GHz, and sweeps those at
0.35 and 1.45 V. cover_margin_mhz is the least distance, over the window in 1 MHz steps, from a frequency to
the nearer end of the best band around it. A band left out can only lower the figure. By hand, run
`make extract` first, since the bench reads `build/layout/vco_joined.spice`.
The six runs of sign-off took 0.4 to 0.7 minutes each on the joined netlist, where Magic's own took 2.6 to 3.2
(hand runs of `signoff run signoff/vco.toml` on 2 cores).

## Resistance bench

Sign-off simulates the capacitance-only extraction, which hides the series resistance of the tank and
supply wiring. `benches/vco_rc.py` runs the same GDS on both extractions at tt and at ss (1.71 V, 125 C)
and compares them. The capacitance-only netlist is the one sign-off hands the bench, the joined extraction
that `make extract` writes. The bench extracts the RC netlist itself with `signoff extract` on a copy of
`signoff/vco.toml` that sets `parasitics = "rc"` on the vco cell, and passes it through `layout/join.py`.
On the RC netlist every finger sits on pieces of its own, so no finger is joined there, and only the
same-net diffusion of the varactors and dummies is mended. By hand, run `make extract` first.

| run | deck | what it gives |
|---|---|---|
| passive tank | `benches/vco_rc_tank.spice` | two-port admittance at 2.4 GHz with the cross-coupled pairs left out and the tank held at vdd/2, in bands 0, 16 and 31 at 0.35 and 1.45 V |
| start | `benches/vco_rc_start.spice` | band 16 at 0.9 V for 12 ns after a 20 mV kick, with a 0 V probe in each enable finger and the device terminals saved |
| bands | `benches/vco.spice` | bands 0, 16 and 31 at both tune ends for 9 ns, counted from 4 ns |

Each netlist runs these five decks, two ngspice processes at a time, with KLU and the trapezoidal method.
A run holds an oscillation when its last nanosecond swings at least 100 mV and at least 98 % of the
nanosecond 4 ns earlier. The rows below hold the RC figures against the capacitance-only ones.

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

band_gap_pct is printed only when the RC core holds an oscillation at all six band points, so a core that
does not leaves that row without a value. Note that the drops are zero by construction on the
capacitance-only netlist, where every device terminal sits on the pin's own node.

### Results

The bench in the clean-clone CI run of 4fa1c5f reads as follows. Five of the eight rows are open in
`signoff/pending`, with four attempts recorded in doc/failures/vco-tank-resistance.md.

| figure | tt, capacitance only | tt, RC | ss, capacitance only | ss, RC |
|---|---|---|---|---|
| passive tank Q, band 0 at 0.35 V | 161.5 | 32.6 | 166.0 | 31.5 |
| varactor span of band 31 | 24.0 % | 24.0 % | 22.3 % | 22.3 % |
| swing after 12 ns, band 16 at 0.9 V | 2.27 V | 1.38 V | 1.77 V | 0.82 V |
| least swing of the seven runs, RC against capacitance only | | 52.9 % | | 30.7 % |
| start, band 16 at 0.9 V | 3.45 ns | 3.99 ns | 4.51 ns | 5.59 ns |
| tail current | 2.73 mA | 2.43 mA | 2.42 mA | 1.96 mA |
| PMOS pair sources below vdd | 0 | 35.2 mV | 0 | 28.6 mV |
| enable switch and mirror sources above vss | 0 | 11.0 mV | 0 | 8.9 mV |
| band 31 at 0.35 V | 1.923 GHz | 1.885 GHz | 1.846 GHz | 1.805 GHz |
| outp against outn wiring | 561.4 and 561.4 fF | 1.34 and 1.35 mS | 561.4 and 561.4 fF | 1.46 and 1.46 mS |

The RC core starts at all seven points at both corners. A corner run takes 7.1 to 7.2 minutes on two
ngspice processes, most of it the RC netlist's start and band runs.

Magic's RC extraction of one GDS is not repeatable. It names the pieces differently from run to run, and
the networks differ as well (RTimothyEdwards/magic issue 538 traces such differences to a sort on pointer
addresses). Tank Q and the frequencies move in the fourth digit, but the loss balance, whose worst point
is band 0 at 1.45 V where the loss is least, read 3.9 to 6.1 % at ss over eight extractions of the
drawing of 94c9d3b, and 4.5 and 5.7 % in two runs at tt.

The first drawing of the core (one via cut a tank stub, DC path on single cuts) was run at tt and ss
before the redraw, and its figures sit close to those of the design review of that drawing. The review's
resistance figures came from its own runs at tt.

| figure, first drawing | bench, tt, C and RC | review, tt, C and RC |
|---|---|---|
| passive tank Q, band 0 at 0.35 V | 36.8 and 1.55 | 37 and 1.5 |
| varactor span of band 31 | 24.4 and 3.70 % | 24 and 3.7 % |
| swing after 12 ns, band 16 at 0.9 V | 2.08 V and 0.26 mV | 2.07 V and 1.2 uV |
| tail current | 2.75 and 1.09 mA | 2.5 to 2.8 and about 1.0 mA |
| foot above vss | 38 and 178 mV | 33 and 152 mV |
| enable switch sources above vss (RC) | 112 mV | 95 mV |
| PMOS pair sources below vdd (RC) | 30 mV | 52 mV |
| outp against outn wiring, capacitance only | 413.0 and 402.7 fF | 413.0 and 402.7 fF |
| outp against outn wiring, RC | 1496 and 1370 fF, 14.58 and 13.35 mS | 1422 and 1281 fF, 13.97 and 12.81 mS |

On that drawing the RC core did not start at either corner. Its residual swing was a ring near 9 GHz,
which fell only from 0.39 to 0.13 mV over 11 ns at tt, while the 2.4 GHz ring fell below 1 uV within
3 ns of the kick.

On the first drawing a corner run took about 2.5 minutes on two cores, of which some 22 s were the RC
extraction.
