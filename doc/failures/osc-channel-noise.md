# Oscillator: common-mode noise of the varactor channels

The varactor channels (chanp and chann) are biased from chanbias, a PMOS follower of the divider node
half, through 2.8 kOhm a side. Their common mode moves the output by some -290 MHz/V, so the follower's
noise and the two resistors' noise reach the output as phase noise that the fit's differential noise runs
cannot see. The aim is a common-mode noise at 1 MHz a tenth of the core's own (-123.8 dBc/Hz of clk_out
at tt), about 1 nV/rtHz. Three filters were tried.

## 8 MOhm after the follower

Each side took 8 MOhm of res_xhigh_po, shorted by a pfet while fast was high. The fit then put the
common-mode noise at 0.88 nV/rtHz at 1 MHz, -134.8 dBc/Hz of clk_out against the core's -125.1, 9.6 dB
below it and so 0.4 dB short of the aim (model bench at tt, schematic). In a hand run of the fit's
oscillator deck at ff (-40 C, 1.89 V, band 15 for 300 ns and then band 16, fast low, default tolerance,
schematic), the mean of chanp rose from 1.734 to 1.862 V over 1.5 us while chanbias stayed at 1.736 V,
and the output fell from 1.1883 to 1.1428 GHz. The osc bench's start runs showed that such a drift
follows reltol (doc/failures/osc-bench-channel-charge.md): at the default the current residue of the
4 pF couplings charges a node held by 8 MOhm, and only reltol 1e-5 holds it, at 1.5 to 2.4 times the run
time of every tank run. Whether the varactors' own gate and well currents would also move the node was
not settled: a pair alone under a 2.4 GHz swing drew about 0.4 uA of each at the default tolerance, and
none at its operating point. A node that stands on 8 MOhm with a 44 us time constant also remembers the
tank's amplitude, since its charge is held while the varactors' charge curve changes with the swing.

## 15 kOhm and 40 pF after the follower

The channel resistors went back to 2.8 kOhm and fed from a node filtered by 15 kOhm and 40 pF, the
resistor shorted by fast. In the same hand run (default tolerance) the filtered node rose from 1.739 to
1.755 V over 1.5 us and the output fell 0.29 % from 80 ns to 1.2 us after the band step, more than one
count of the search within its first window. Whatever drives the channels, a resistor after the follower
turns it into an offset that settles with the filter.

## 40 pF ahead of the follower (kept)

The filter now sits on half, the follower's input, where no current flows: 40 pF on the divider's
18.7 kOhm, a pole near 210 kHz. The follower keeps half clear of the tank's common-mode step at enable, so
no switch shorts it. A `.noise` run of chanbias with the tank nodes held at 1.1 V (tt, schematic, hand
run) gave 4.7 nV/rtHz at 1 MHz in place of 11.2, and 20.6 nV/rtHz at 10 kHz either way, where the
follower's flicker noise sets it. The band step run at ff then held the output within 0.01 % from
150 ns to 1.2 us after the step.

What is left is the follower's own noise and the thermal noise of the 2.8 kOhm channel resistors. The
resistors' noise at 1 MHz falls only for values far below 120 Ohm, which would short the varactors
(about 55 Ohm at 2.4 GHz), or far above 7 MOhm, which the first try showed short of the aim and held only
at a tight tolerance (calculation with 5.5 pF on each channel node). The common-mode target is therefore not met, and the
fit measures this source and adds it to the model's oscillator noise, so that the jitter row carries
it. The row stays open in `signoff/pending` as `chanbias_noise`.
