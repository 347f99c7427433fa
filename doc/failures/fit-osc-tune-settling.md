# Model fit: oscillator points read high after a tune step

A run of the oscillator from its operating point reads the output frequency 0.55 % high after 15 ns and
0.3 % high after 35 ns in band 12 at 0.9 V, against 2.4200 GHz (tank) after 200 ns (hand runs at tt,
27 C, schematic). The varactor channels move by about 50 mV as the swing builds, and they settle through
their 2.5 kOhm bias resistors with a time constant near 30 ns. Extrapolating from three windows did not
help, because the tune filter node settles on a second, faster time constant.

A band step leaves the channels nearly where they were, and the frequency settles within 10 ns. A tune
step of 0.275 V moves them again and needs 70 to 90 ns. The fit therefore runs one transient a
temperature, steps every band under the middle tune voltage and changes the tune voltage only four times,
for the lowest and highest band. The other bands take the tune part of the period squared from those two,
interpolated in band. The largest drift over the last 4 ns of any point was 0.3 % (fit run by hand at tt,
schematic), and the middle-tune points drift by 0.01 % or less.
