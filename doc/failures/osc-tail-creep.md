# Oscillator: the tail current creeps once fast falls

The osc bench's start run goes on past fast's fall through the search's first count window. At ss and
-40 C the output fell from 1.19476 to 1.18645 GHz between 0.2 and 2.76 us after fast fell, -0.696 %,
where one count of the search is 0.26 % (osc bench, schematic, clean-clone CI run of 6361bc9, stopped after the osc bench). At
the other temperature ends of tt, ss and ff it moved -0.057 to -0.160 %.

Over the same stretch the core's current rose from 2.10 to 2.53 mA and the tank swing from 1.80 to
2.14 V, while the varactor channels and gates held within 5 mV. While fast is high, XM8 ties the tail's
gate to the bias input. Once it falls, the gate hangs on 800 kOhm and 3 pF (2.4 us), so any change of
its level settles only over several microseconds, and the frequency follows the swing. What moves the
gate was not traced. A node held only by a large resistor picked up a false drift from the simulator's
current tolerance in earlier start runs with the channels on 8 MOhm (doc/failures/osc-bench-channel-charge.md),
so part of this creep may be numerical as well; that run was at the default tolerance.

Not mended. The tail filter needs a path that holds the gate's level after fast falls, such as a
smaller resistor with a larger plate or a sample held by a switch, and the osc rows must then run
again. The row osc_count_drift stays open in `signoff/pending`.
