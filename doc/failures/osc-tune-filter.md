# Oscillator: tune filter pole set by the varactors

The tune filter first had 10 kOhm and 0.4 pF, a pole near 40 MHz on paper. In transient runs the frequency
kept drifting for tens of ns after the amplitude had settled (schematic, tt, band 16, 0.9 V tune).

The varactors hang on the filtered node with about 4 pF in total, so the real pole was near 4 MHz, close
to the loop bandwidth. The filter resistor is now about 1 kOhm (res_high_po w=2 l=4.92), which puts the
pole above 30 MHz with the varactors included.
