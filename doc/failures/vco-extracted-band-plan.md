# Oscillator: the extracted core's bands sat off the target

## What was seen

The first runs of the loop's benches on the extracted core (`signoff sim signoff/meitune.toml model` and
`signoff run signoff/vco.toml`, extracted core with its 130 fF plate across the tank) put 2.4 GHz in band 4
at tt and in bands 1 to 4 over the corners, where the schematic with its 150 fF wire load had it near band
12. In the vco bench band 31 reached only 1.84 to 2.01 GHz at 0.35 V and band 0 2.63 to 2.78 GHz at 1.45 V,
so some twenty of the 32 bands lay below 2.34 GHz and the search had at most four bands above its target.

## Cause

The drawn core's wiring puts 427 fF on outp and 421 fF on outn (extraction), where the schematic benches
had assumed 150 fF a node. The extra 280 fF a node moved every band down, the low-numbered bands most.

## Fix

The plate XC2, 130 fF across the tank (260 fF a node in the differential mode), was taken out of
`cells/vco.spice` and `layout/vco.tcl`, so the wiring stands in for it. The bank's left column then starts
at the same height as the right one. In the vco bench at tt the bands run from 1.99 GHz (band 31,
0.35 V) to 2.93 GHz (band 0, 1.45 V), with 2.4 GHz near the middle of that span (`signoff sim
signoff/vco.toml vco --corner tt`, extracted). `cells/vco_wires.spice` keeps only the route from the core's
pins to the divider, 10 fF a node.
