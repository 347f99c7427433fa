# Oscillator: sweep read high while the varactor channels recovered

With the channel bias fed through 200 kOhm, the band sweep read 0.69 % above the settled frequency
(sweep_error_pct, schematic, signoff sim osc --corner tt, -40 C), and start_us reached 0.449 us at 125 C.

The varactor charge is not linear, so the mean of each channel node fell by about 25 mV while the swing
built up. The nodes then recovered through the bias resistor over about 1 us, and the frequency fell by
0.9 % on the way.

The copy device now runs at 25 to 70 uA from a 4 kOhm resistor and the channel resistors are 2.5 kOhm,
which brings the recovery down to about 40 ns. The bench also measures the drop in six probe runs and
starts every sweep run with the channel nodes raised by it. The sweep then read 0.11 % above the settled
frequency and start_us was 0.105 us (schematic, hand run of benches/osc.py at tt, 27 C).

At -40 C the sweep still read 0.31 % high (signoff sim osc --corner tt). The drop had been taken as a
plain mean over 4 ns, which a 1 V swing spoils by tens of mV unless the window holds whole cycles, and
the varactor gates pump the tune filter node the same way for about 4 ns. The bench now averages over
whole tank cycles and raises the tune filter node by its own measured drop as well.
