# Oscillator bench: a charge error on the channel nodes at the default tolerance

With the varactor channels fed through 8 MOhm and shorted to chanbias while fast is high, a start run that
went on past fast's fall read the output 3.9 % lower at the end of the search's first count window than at
its start (hand run of `benches/osc_start.spice` at tt, 27 C, band 15, 7 ps step, default reltol,
schematic). The channel nodes stood at 1.616 V when fast fell and climbed to 1.632 V at the window's start
and 1.791 V at its end.

The same deck was run in band 16 with fast falling at 150 ns, changing only the numerics (hand runs at tt,
27 C, schematic). With fast high every setting held chanp within 3 mV of 1.585 V. After the fall:

| setting | chanp at 200 ns | chanp from 200 to 340 ns | frequency from 200 to 340 ns |
|---|---|---|---|
| default, 7 ps | 1.5963 V | +10.2 mV | -0.246 % |
| default, 3.5 ps | 1.5946 V | +5.6 mV | -0.136 % |
| chgtol 1e-16, 7 ps | 1.5963 V | +10.2 mV | -0.245 % |
| reltol 1e-4, 7 ps | 1.5905 V | +0.6 mV | -0.020 % |
| reltol 1e-4, 3.5 ps | 1.5934 V | +3.9 mV | -0.095 % |
| reltol 1e-5, 7 ps | 1.5907 V | +0.10 mV | -0.005 % |
| reltol 1e-5, 3.5 ps | 1.5905 V | +0.09 mV | -0.005 % |
| reltol 1e-6, 7 ps | 1.5904 V | +0.04 mV | -0.003 % |

The drift follows reltol and barely the step, so it comes from the current tolerance of each time point.
The 4 pF couplings carry some 20 mA at the peaks, and the residue left at every point charges the channel
nodes once only the 8 MOhm feed holds them. While fast is high the switch holds the same error off.

The band sweep's runs show it as well. Its 150 ns settled run in band 13 fell from 2.4013 to 2.3931 GHz
between 10 and 145 ns at the default and stayed within 0.01 % of 2.4020 GHz from 50 ns on at reltol 1e-5,
and its 9 ns points in bands 0 and 31 moved by up to 0.11 % (hand runs of `benches/osc.spice` at tt,
27 C, schematic).

This decided the channel filter (doc/failures/osc-channel-noise.md). The channels are now fed through
2.8 kOhm from a filtered chanbias, which drains such an error within nanoseconds, and the osc decks run at
the default tolerance again. The model bench's oscillator fit and the loop bench's tank and transistor
runs hold the oscillator at the default tolerance as well.
