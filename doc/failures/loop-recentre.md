# Loop: bandwidth re-centred on measured gains

The first filter (50 uA, 13.7 kohm, 30.5 pF, 0.5 pF) crossed over at 1.7 MHz and put the closed-loop
bandwidth near 2.8 MHz with 56 degrees, because it was sized from a guessed oscillator gain and the pole
of the tune input was left out.

The filter is now sized from the pump bench. At tt and 27 C the oscillator gain at the preset band is
399 MHz/V and the pump gives 50.2 uA at trim code 5, fed from the bias cell. The tune input was measured
by an AC run of the vco cell at 0.9 V (about 2.35 pF behind 1.0 to 2.3 kohm), which puts its pole near
50 MHz. The loop was then solved for a closed-loop bandwidth of 1.9 MHz with a half reference period of
sampling delay.

| part | value |
|---|---|
| pump current at code 5 | 50 uA, I = Inom (5 + code) / 10 |
| R | 9.84 kohm, two res_high_po segments w=1.41 l=20.16 |
| C1 | 92 pF, 25 plates of cap_mim_m3_1 42.8 x 42.8 um (45,800 um2) |
| C2 | 0.5 pF, plus the tune input |
| sense target | 0.286 vdd (0.514 V at 1.8 V), between the I R of codes 5 and 6 at tt |

The sense cell takes the spread of I R out. The trim code settles at the largest code whose replica I R
is below the target, and the tracking in the logic may leave it one code lower, so the table gives the
loop at both codes. Oscillator gain and sense threshold come from the pump bench at each corner
(schematic, `signoff sim signoff/meitune.toml pump --corner tt,ss,ff --at temp=-40,125 --samples 0 -j 2`),
and I R at each code from the DC deck of that bench run by hand with the same corner models. Bandwidth,
margin and peaking are continuous-time estimates with the sampling delay, not the model's figures.

| corner | code | I R (V) | K_vco (MHz/V) | crossover (MHz) | bandwidth (MHz) | margin (deg) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 5 | 0.500 | 399 | 1.26 | 1.93 | 66.2 | 0.94 |
| tt, 27 C | 4 | 0.450 | 399 | 1.14 | 1.71 | 66.9 | 1.01 |
| tt, -40 C | 8 | 0.510 | 434 | 1.38 | 2.16 | 65.5 | 0.87 |
| tt, -40 C | 7 | 0.470 | 434 | 1.29 | 1.98 | 66.1 | 0.92 |
| tt, 125 C | 2 | 0.469 | 356 | 1.07 | 1.58 | 67.2 | 1.06 |
| tt, 125 C | 1 | 0.402 | 356 | 0.92 | 1.34 | 67.6 | 1.18 |
| ss, -40 C | 8 | 0.471 | 423 | 1.26 | 1.92 | 66.3 | 0.94 |
| ss, -40 C | 7 | 0.435 | 423 | 1.17 | 1.76 | 66.8 | 0.99 |
| ss, 125 C | 2 | 0.433 | 376 | 1.04 | 1.54 | 67.3 | 1.08 |
| ss, 125 C | 1 | 0.371 | 376 | 0.90 | 1.30 | 67.6 | 1.20 |
| ff, -40 C | 7 | 0.521 | 399 | 1.31 | 2.02 | 65.9 | 0.91 |
| ff, -40 C | 6 | 0.478 | 399 | 1.21 | 1.83 | 66.5 | 0.96 |
| ff, 125 C | 2 | 0.521 | 347 | 1.15 | 1.73 | 66.9 | 1.00 |
| ff, 125 C | 1 | 0.447 | 347 | 0.99 | 1.45 | 67.4 | 1.12 |

Only the preset band near 0.9 V was measured here. The oscillator gain falls by about a fifth from -40 to
125 C at every corner while the sense cell holds I R, so the hot end sits low. The model's bandwidth rows,
which cover every band and the tune voltage where the loop locks, are the figures that count.
