# Loop benches on the extracted core

The loop's benches (osc, pump, trim, model, loop) simulate the drawn core's extraction. Three ways to
get there were tried.

1. Magic's netlist as it is. Magic extracts each finger as a transistor of its own, 462 where the
   schematic has 45. The osc bench took about 15 minutes a run at tt in place of 4 (hand run of `signoff
   sim signoff/meitune.toml osc`), and the model and loop benches, which run the tank at several
   temperatures and on the whole top, would have taken CI well past its limit.
2. Fingers joined into multi-finger devices (w summed, nf = the count, drain and source areas summed per
   node). The tank benches ran about six times faster, but the tank ran 0.43 % higher than with the
   separate fingers (band 7 at 0.9 V), and the fit's balance run at ff put the pump's zero-charge offset at
   -58.1 ps, beyond the sampler trim's reach, where the schematic core and Magic's own netlist both gave
   -5.5 ps (hand runs of the fit's balance deck, ff, band 9). The kit's transistor wrapper takes its
   threshold shift and its drain and source resistances from the whole width w, so a device of 600 um in
   75 fingers is not the same device as 75 fingers of 8 um; which of its devices moved the balance was not
   found. This netlist was dropped.
3. Identical fingers on one line with m (`layout/join.py`): same model, nets, width, length and
   diffusion areas, m and the kit's mismatch multiplier mult set to their count. m repeats a finger
   exactly, so each keeps its 8 um width, bin and threshold, and every parasitic capacitor of Magic's
   netlist is kept: 462 fingers on 40 lines. The vco bench at tt and 27 C printed the same tank common
   mode (0.969 and 0.964 V), the same bank ends (2.4643, 2.8794, 1.9819 and 2.1859 GHz) and the same cover
   margin (133.90 MHz) on this netlist as on Magic's own, its probe runs in a third of the time (hand runs of `benches/vco.py` on both). A `.noise` run of
   one kit nfet with m=20 gave the same output noise at 1 kHz, 100 kHz and 100 MHz as twenty separate
   fingers (ngspice-45). In the fit's balance run at ff the joined netlist gave -5.44 ps (model bench,
   extracted, ff); the -5.5 ps of Magic's own netlist was on the drawing before its fixed tank plate was
   taken out. `signoff/meitune.toml` gives the joined netlist to sign-off as the vco's `extracted`
   netlist, which sign-off matches against the schematic.
