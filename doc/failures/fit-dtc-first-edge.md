# Model fit: converter delay fell with the code

The first cut of `benches/fit_dtc.spice` powered the converter up from zero, sent one input edge at 3 ns
and measured its delay with the code held. The delay fell from 714 ps at code 0 to 504 ps at code 255
(fit run by hand at tt, schematic), the opposite of the converter bench.

The hold timer and the launch latch have no settled state after a power-up from zero, so the first edge
does not start the ramp from its rest level. The deck now sends two edges 6 ns apart and measures only the
second, as the converter bench does with its probe codes. The same run then gave 834 ps at code 0 and
2059 ps at code 255, 4.8 ps a code (fit run by hand at tt, schematic).
