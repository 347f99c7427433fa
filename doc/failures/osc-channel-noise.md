# Oscillator: common-mode noise of the varactor channels

The varactor channels (chanp and chann) are biased from chanbias, a PMOS follower of the divider node
half, through 2.8 kOhm a side. Their common mode moves the output by some -290 MHz/V, so the follower's
noise and the two resistors' noise reach the output as phase noise that the fit's differential noise runs
cannot see. The aim is a common-mode noise at 1 MHz a tenth of the core's own (-123.8 dBc/Hz of clk_out
at tt), about 1 nV/rtHz. Three filters were tried.

## 8 MOhm after the follower

Each side took 8 MOhm of res_xhigh_po, shorted by a pfet while fast was high. In a hand run of the fit's
oscillator deck at ff (-40 C, 1.89 V, band 15 for 300 ns and then band 16, fast low, schematic), the mean
of chanp rose from 1.734 to 1.862 V over 1.5 us while chanbias stayed at 1.736 V, and the output fell from
1.1883 to 1.1428 GHz. A varactor pair alone, coupled to a 0.55 V swing at 2.4 GHz in the same way, drew
about 0.4 uA of gate current and 0.4 uA of well current into its channel node (kit model, ff, -40 C). At
8 MOhm that current lifts the channels by volts, so a filter after the follower must stay small.

## 15 kOhm and 40 pF after the follower

The channel resistors went back to 2.8 kOhm and fed from a node filtered by 15 kOhm and 40 pF, the
resistor shorted by fast. In the same hand run the filtered node rose from 1.739 to 1.755 V over 1.5 us,
the varactors' current settling through 15 kOhm, and the output fell 0.29 % from 80 ns to 1.2 us after the
band step. That is more than one count of the search within its first window.

## 40 pF ahead of the follower (kept)

The filter now sits on half, the follower's input, where no current flows: 40 pF on the divider's
18.7 kOhm, a pole near 210 kHz. The follower keeps half clear of the tank's common-mode step at enable, so
no switch shorts it. A `.noise` run of chanbias with the tank nodes held at 1.1 V (tt, schematic, hand
run) gave 4.7 nV/rtHz at 1 MHz in place of 11.2, and 20.6 nV/rtHz at 10 kHz either way, where the
follower's flicker noise sets it. The band step run at ff then held the output within 0.01 % from
150 ns to 1.2 us after the step.

What is left is the follower's own noise and the thermal noise of the 2.8 kOhm channel resistors. The
resistors' noise at 1 MHz falls only for values far below 120 Ohm, which would short the varactors
(about 55 Ohm at 2.4 GHz), or far above 7 MOhm, where the varactors' currents offset the channels
(calculation with 5.5 pF on each channel node). The common-mode target is therefore not met, and the
fit measures this source and adds it to the model's oscillator noise, so that the jitter row carries
it. The row stays open in `signoff/pending` as `chanbias_noise`.
