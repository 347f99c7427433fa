# Oscillator: the tail current creeps once fast falls

The osc bench's start run goes on past fast's fall through the search's first count window. At ss and
-40 C the output fell from 1.19476 to 1.18645 GHz between 0.2 and 2.76 us after fast fell, -0.696 %,
where one count of the search is 0.26 % (osc bench, schematic, clean-clone CI run of 6361bc9, stopped after the osc bench). At
the other temperature ends of tt, ss and ff it moved -0.057 to -0.160 %.

Over the same stretch the core's current rose from 2.10 to 2.53 mA and the tank swing from 1.80 to
2.14 V, while the varactor channels and gates held within 5 mV. While fast is high, XM8 ties the tail's
gate to the bias input. Once it falls, the gate hangs on 800 kOhm and 3 pF.

The same start run repeated at reltol 1e-5, nothing else changed (hand run of that run's deck, ss,
-40 C, schematic), read 1.19674 GHz at the window's start and 1.19655 GHz at its end, -0.016 %, with the
core's current within 2.03 to 2.05 mA throughout. The creep is therefore the simulator's current
tolerance charging a node held only by 800 kOhm, as it charged the channel nodes on 8 MOhm
(doc/failures/osc-bench-channel-charge.md), and not the cell.

Not mended in the bench yet: the start deck needs reltol 1e-5, which makes each osc run about three times
longer, and that change has not been through a CI run. The row osc_count_drift stays open in
`signoff/pending` until it has.
