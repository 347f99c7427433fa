# Loop benches on the extracted core

The drawn core passes DRC and LVS and covers 2.34 to 2.46 GHz at every corner (`signoff run
signoff/vco.toml`), but the loop's benches still simulate its schematic with the 150 fF a node of
`cells/vco_wires.spice`. Two tries at putting the extracted core into `signoff/meitune.toml` were made.

Magic extracts each finger as a device of its own, 462 transistors where the schematic has 45. With that
netlist the osc bench took about 15 minutes a run at tt in place of 4 (hand run of `signoff sim
signoff/meitune.toml osc`), and the model and loop benches, which run the tank at several temperatures
and on the whole top, would have taken CI well past its limit.

A script then joined each transistor's parallel fingers into one multi-finger device, with the drain and
source areas summed per node and every parasitic capacitor kept. The tank benches ran about six times
faster (27 s against 169 s for 350 ns of the fit's deck, tt), and the tank ran 0.43 % higher than with the
separate fingers (band 7 at 0.9 V). In a sign-off run of the specification's rows on that netlist,
stopped before its end, the model bench at ff read frac_spur_dbc -19.5 and dtc_gain_error_pct 9.9: its
balance run put the pump's zero-charge offset at -58.1 ps, beyond the
sampler trim's reach, where the schematic core and Magic's own netlist both give -5.5 ps (hand runs of
the fit's balance deck, ff, band 9). Keeping the one finger that carries a shared diffusion's whole area
apart still gave -37.3 ps, so the joined devices load the tune line differently in a way that was not
found. The joined netlist was dropped.

The drawn core's wiring is 427 fF on outp and 421 fF on outn (extraction), against the 150 fF a node
that the schematic benches assume, and band 16 at 0.9 V runs at 2.203 GHz extracted against 2.388 GHz
without the wire load (tt). Both stay open in `signoff/pending` under `layout`.
