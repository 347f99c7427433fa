# Model fit: sampler sweep stalled in gmin stepping

The noise estimate of the sampler needs its reference input at the switching point of the trim node, which
the fit finds with a DC sweep of that input. The first cut placed the sampler in `fit_static.spice`, beside
the bias cell, the pump, the sense cell and the buffer. Every point of the sweep (0 to vdd in 5 mV steps)
solved all of them again and needed gmin stepping, and the run took about two minutes of the fit's five
(fit run by hand at tt, schematic).

The sweep now runs in `fit_sampler.spice`, whose other blocks sit on the ramped bench supply and are off in
the operating point, over 0.2 to 0.8 of the supply. It needs no gmin stepping. The pump currents in
`fit_static.spice` still needed gmin stepping at each operating point at ff (89 s for the run), so two bias
cells now feed two pumps, one with its up source on and one with its down sink on, which halves the
operating points (17 s at tt, hand run).
