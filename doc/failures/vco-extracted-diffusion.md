# vco extraction: same-net diffusion counted one and a half times

## What was seen

In the joined extraction of the drawn core, each varactor channel (chanp and chann, 150 fingers of 8 um)
carried 546.96 um2 of drain and source diffusion and 3784.74 um of perimeter, where the GDS holds
364.64 um2 and 2523.16 um. The end dummies of the cross-coupled rows, whose drains, sources and gates are
tied to their guard rings, were over in the same way.

| net | type | Magic's netlist | drawn |
|---|---|---|---|
| chanp, chann | p | 546.96 um2, 3784.74 um | 364.64 um2, 2523.16 um |
| vdd | p | 82.65 um2, 592.04 um | 43.50 um2, 311.60 um |
| vss | n | 40.52 um2, 279.64 um | 22.58 um2, 156.40 um |

Every other net agreed, including those whose diffusion is shared between different devices (tail, foot
and the bank's switch nodes).

## Cause

Where a finger's drain and source are one net, Magic's extractor writes a single terminal for both, with
the area and perimeter of only one of the finger's two strips. ext2spice gives that strip to the drain
(ad, pd). For the source it finds no strip, so it writes the whole net's diffusion (as=364.64,
ps=2523.16) on the first such finger and 0 on every other. A varactor net thus read half its strips,
182.32 um2 and 1261.58 um, plus the whole net once more. In a resistance extraction the pieces of a net
carry no area, so there the same net reads only the half.

The kit's models take ps with the gate edge included (permod = 1) and subtract one finger width, so the
2523 um on one finger became some 2500 um of junction sidewall that the layout does not have.

## Fix

`layout/join.py` gives a finger whose drain and source are one net its drain strip as its source too. A
row whose two end strips are alike then adds up to the drawn net in both forms of the extraction
(148 fingers of 1.2 um2 and 8.3 um and two of 2.36 um2 and 16.59 um, each counted twice, make 364.64 um2
and 2523.16 um). The 462 fingers now join on 36 lines in place of 40.

`make extract` then runs `layout/diffusion.py`, which reads the GDS with KLayout, sums every net's
diffusion (diff less poly, by implant) and fails when a net of the joined netlist differs from it. Nets
without a label in the GDS take their names from the extraction, by a probe at the corner that names each
of Magic's nodes.

## Effect

The tank's admittance at outp, with outn held at 0.97 V, bank bits off, tt, 27 C and 2.4 GHz (hand runs of
ngspice on the joined netlist before and after), dropped as follows.

| vtune | capacitance | conductance |
|---|---|---|
| 0.35 V | 119.3 fF | 1.02 mS |
| 0.9 V | 140.7 fF | 1.22 mS |
| 1.45 V | 171.9 fF | 1.49 mS |

The excess area alone accounts for 46 to 67 fF and 0.32 to 0.47 mS of it, the lumped perimeter for the
rest. The wiring capacitors are unchanged (413.0 fF on outp and 402.7 fF on outn).

`signoff/vco.toml` now gives the joined netlist to its vco bench, as `signoff/meitune.toml` does for the
loop's benches, where the bench used to simulate Magic's own netlist. In `signoff run signoff/vco.toml`
(hand runs on this machine before and after, 2 cores, SIGNOFF PASS both), band 0's top and band 31's
bottom rose by 0.2 to 1.7 % and vco_cover went from 115.06 MHz to 120.90 MHz worst (ff, 125 C).
