# Model fit: oscillator points read high after a tune step

A run of the oscillator from its operating point reads the output frequency 0.55 % high after 15 ns and
0.3 % high after 35 ns in band 12 at 0.9 V, against 2.4200 GHz (tank) after 200 ns (hand runs at tt,
27 C, schematic). The varactor channels move by about 50 mV as the swing builds, and they settle through
their 2.5 kOhm bias resistors with a time constant near 30 ns. Extrapolating from three windows did not
help, because the tune filter node settles on a second, faster time constant.

A band step leaves the channels nearly where they were, and the frequency settles within 10 ns. A tune
step of 0.275 V moves them again and drifts for much longer. The fit therefore runs one transient a
temperature, steps every band under the middle tune voltage and changes the tune voltage only four times,
for the lowest and highest band. The other bands take the tune part of the period squared from those two,
interpolated in band.

The first schedule still drifted by 0.3 % over the last 4 ns of the point after band 15 (fit run by hand
at tt, -40 C), because a step of bit 3 or 4 leaves their large switch nodes recovering through 100 kOhm.
Such steps now get 40 ns. The largest drift of any point over its last 4 ns was then 0.058 % at tt,
0.068 % at ss and 0.054 % at ff (`make fit CORNER=tt`, `ss`, `ff`, schematic).
