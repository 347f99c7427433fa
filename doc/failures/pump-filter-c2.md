# Filter without a C2 plate

The filter was first drawn with R and C1 only, because the oscillator tune input (2.35 pF behind about
2.3 kohm at tt) already exceeds the 1.27 pF that the loop wants across the filter. The pump bench
(schematic, signoff sim at tt) then balanced with fb 22.0 ps behind ref, against 9 ps in a hand run
with out held by a source. In the locked run vtune dipped by 28 mV and rose by 39 mV around each pump
pulse, since only R and the tune input's series resistor stood between the pump and any capacitance.
The dump buffer cannot follow such steps, so the cascode nodes moved charge into out.

A 0.5 pF plate directly across the filter input brought the same run to 9.1 ps and the ripple from
0.0129 to 0.0041 mV. The plate costs about 3 degrees of phase margin.
