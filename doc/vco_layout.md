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
