# Model fit: the channel strings were noiseless in the noise runs

With the vco cell of cfa41d6, whose channel strings are four 2 MOhm sections of res_xhigh_po a side, the
first `.noise` run of the channel common mode, (chanp + chann) / 2, read 0.62 nV/rtHz at 1 MHz and stayed
near that level up to 10 MHz. The 8 MOhm strings on about 11.7 pF should give some 0.9 nV/rtHz at 1 MHz,
falling as 1/f (hand run of `fit_isf` at tt, 27 C, band 13, schematic). The noise contributions showed
0.61 nV/rtHz from XR2, the tune filter resistor, coupled in through the varactor gates, and only the
contact heads of XR3 and XR4.

The body of `sky130_fd_pr__res_xhigh_po` is a resistor whose value is an expression of its own voltage.
ngspice makes such a resistor a behavioural source, and its noise analysis takes it as noiseless. A plain
1 MOhm resistor written as `r = {1e6 * (1 + 0 * abs(v(a, b)))}` gives no noise either. Of the kit
resistors in the cells, only res_xhigh_po is built this way.

Fix: `benches/fit_isf.spice` measures each string by a current into its channel end at 10 Hz, then holds
chanbias and reads the channel common mode at 10 Hz against 4kT times the two strings in parallel. Where
that ratio is near 0, it puts a resistor of the measured value from chanbias to each channel node beside
a noiseless negative twin, which adds the thermal noise and no conductance, and reads the ratio again.
The fit stops unless the ratio is near 0 or 1 at first and near 1 at the end. The channel runs also hold
the tune line, because XR2's noise is already counted in the oscillator's tune term.

The hand run of the cfa41d6 cell then read 7.99 MOhm a side, a ratio of 0.000 and then 1.000, and
0.88 nV/rtHz at 1 MHz and 83 nV/rtHz at 10 kHz. The cell of 595310e, whose 2.8 kOhm strings are
res_high_po, reads 1.008 at once and gets no added noise.
