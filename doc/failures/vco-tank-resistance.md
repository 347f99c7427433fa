# vco drawn core: the tank's series resistance

## What was seen

Sign-off extracts the drawn core for capacitance only. On Magic's resistance and capacitance extraction of
the same GDS (`vco_rc` bench, `benches/vco_rc.py`), the first drawing (0731bb6) would not oscillate: the
passive tank's Q at 2.4 GHz fell from 36.8 to 1.55 in band 0 at 0.35 V, and the core rang down to
0.26 mV p-p by 12 ns where the capacitance-only netlist held 2.08 V (tt, band 16 at 0.9 V). Each tank
connection was a narrow stub with one via cut, and the DC path ran on single cuts and long 0.6 um third
metal.

## Cause

The tank current, about 20 mA a side at 1 V p-p, flows through every piece of wiring between the coil and
the plates. At 2.4 GHz a side's capacitance is about 50 Ohm of reactance, so each ohm in series costs
about 2 % of the tank's Q. A loss breakdown of the passive tank (ngspice AC run of the RC netlist at
2.4 GHz, 1 V differential, band 0 at 0.35 V, tt, the power in each extracted resistor summed by net)
shows where the loss sits once the stubs are gone:

| drawing | power in | in resistors | varactor gates (vtf) | tank trunks (outp, outn) | varactor channels |
|---|---|---|---|---|---|
| trunks 10 um, varactor fingers 8 um (94c9d3b) | 778 uW | 643 uW | 394 uW | 205 uW | 42 uW |
| trunks 20 um, varactor fingers 4 um | 367 uW | 278 uW | 119 uW | 114 uW | 42 uW |

A varactor finger's gate is contacted at one end, and the generator alternates the contacts between the
ends at this length, so the gate poly (48.2 Ohm a square in the kit's Magic tech file) is in series with
every finger's capacitance. For a given capacitance that loss falls with the square of the finger's
width. The largest single piece on each trunk is the one that Magic draws from the port at the top edge
into the trunk (0.38 Ohm at 10 um, 0.21 Ohm at 20 um), which carries the whole tank current.

With the cross-coupled pairs in (same run, band 16 at 0.9 V, enable low, the PMOS pair conducting) the
wiring takes 611 uW: 411 uW on outp and outn, of which 125 uW are in pieces over 500 Ohm, the pairs' gate
poly (8 um NMOS fingers, each contacted at one end), and 93 uW on vdd. Magic joins each PMOS finger's
source to vdd through pieces of 292 Ohm to 3.9 kOhm, about 200 Ohm in parallel, so the pair's sources
sit about 35 mV below the vdd pin while the vdd metal itself stays within about 3 mV of it. The tail
source runs in triode (about 0.2 V across it), so the foot's rise on the resistance extraction (54.7
against 37.9 mV) and the lower tank common mode take about 11 % of its current.

## Attempts

Each attempt is the `vco_rc` bench at tt (`signoff sim signoff/vco.toml vco_rc --corner tt`), RC against
capacitance only.

| # | drawing | tank Q | swing | tail gap | band gap | vdd drop | vss drop | wiring C balance | loss balance |
|---|---|---|---|---|---|---|---|---|---|
| 1 | first drawing, 0731bb6 | 4.2 % | no start | 60 % | no start | 30.2 mV | 111.7 mV | 2.52 % | 9.1 % |
| 2 | tank on 10 um fourth and fifth metal trunks, DC path on straps sized for 125 C, one track list (94c9d3b) | 9.4 % | 39 % | 11.3 % | 2.30 % | 34.7 mV | 10.5 mV | 0.70 % | 5.15 % |
| 3 | varactor fingers 4 um, trunks 20 um, vdd stubs of the varactor rows mirrored | 19.5 % | 53.4 % | 10.6 % | 1.81 % | 35.4 mV | 11.0 mV | 0.01 % | 0.81 % |
| 4 | varactor fingers 2 um, the coupling plates' bottom plates one sheet | 23.3 % | 54.4 % | 10.8 % | 1.84 % | 35.3 mV | 11.0 mV | 0.01 % | 0.87 % |

The limits are tank Q at least 80 %, swing at least 90 %, tail gap at most 5 %, band gap at most 1 %,
drops at most 20 mV, wiring capacitance within 1 % and loss within 3 %. Attempt 3 first ran without the
mirrored stubs: each varactor row's well tie ran on second metal to the right only, under the outn trunk,
and the wiring read 510.8 against 523.3 fF (2.42 %) and the loss 22.75 % apart. With an open vdd stub of
the same length on the left the two sides read 523.2 and 523.3 fF.

The drawn core passes DRC and LVS after each attempt, and vco_cover holds at ff (106.3 MHz at 125 C on
attempt 4).

## The loop's bandwidth after attempt 4

The wider trunks and the 2 um fingers lowered K_vco: the wiring rose from 469.8 to 551.9 fF a side
(capacitance only) and the varactor span of band 31 from 26.9 to 23.8 %. In the clean-clone CI run of
bb271c5 the model bench read bw_low 1.191 MHz at ff, under its 1.2 MHz limit, with bw_high 1.977 MHz at
ss. Each varactor grew by an eighth, from 300 to 338 fingers (nine rows a device). The model bench at tt,
ss and ff (`signoff sim signoff/meitune.toml model --corner ff,ss,tt`) then read bw_low 1.267 MHz at ff,
bw_high 2.027 MHz at ss and peaking 1.63 dB at ff, and vco_cover 111.2 MHz at ff and 125 C. On the
resistance bench at tt this drawing reads tank Q 20.2 %, swing 52.9 %, tail gap 11.3 %, band gap 1.95 %
and vdd drop 35.2 mV, with the wiring 561.4 fF on each side and the loss 1.35 % apart.

## Where it stands

In the clean-clone CI run of 4fa1c5f (attempt 4 with the varactors grown) the wiring balance rows are met
(0.01 % in capacitance, 1.35 % at tt and 1.53 % at ss in loss) and so is the ground drop (10.96 mV). Tank
Q (20.2 % at tt, 19.0 % at ss), swing (52.9 % and 30.7 %), tail (11.3 % and 18.8 % low), band frequency
(1.95 % and 2.30 % low) and the vdd drop (35.2 mV at tt) are open in `signoff/pending`. What is left, in
order of its share:

- The trunks: a 20 um trunk of fourth and fifth metal some 330 um long, fed from one end. Third metal
  under the trunk, or the varactors and coupling plates moved up next to the pairs where the coil feeds
  the trunk, are the next steps.
- The pairs' gates: 8 um fingers contacted at one end. Shorter fingers need the drain straps, which now
  sit over the fingers, moved off the row.
- The PMOS sources and the tail: the drop sits in the device terminals' pieces of Magic's extraction,
  not in the straps, and moves the tail's operating point.

Magic's extraction of one GDS is not repeatable to the last digit (`doc/vco_layout.md`), so figures that
differ in the third digit between runs of one drawing are not a change of the design.
