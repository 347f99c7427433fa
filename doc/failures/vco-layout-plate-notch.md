# vco layout: a varactor strap beside a coupling plate's corner

## What was seen

With the varactors in 2 um fingers (36 rows in place of 8), Magic's full DRC in `signoff run
signoff/vco.toml --only drc,lvs` failed on met3.3c, spacing of third metal attached to and within 0.4 um of
large third metal, at one place beside the chanp spine: two 0.4 um marks at x = -16 um, one on each side of
a 10 nm step.

## Cause

Each coupling plate's bottom plate joined the spine by its own third-metal rectangle, with 1.4 um gaps
between the plates. The rows' pitch put the top of one row's strap 10 nm below the bottom edge of a
plate, both attached to the spine, so the merged third metal had a 10 nm step beside a wide plate. The
shapes in the DRC's flat GDS, read back with KLayout, showed the row's strap ending at 295.145 um and the
plate at 295.155 um. Stopping each plate's rectangle inside the spine left the same step.

## Fix

The bottom plates of each column and the gaps between them are one sheet of third metal from the trunk's
edge to the spine (`layout/vco.tcl`, coupling plates), so no strap ends beside a plate's corner. DRC then
passed, and LVS, the diffusion check and the wiring balance held (outp and outn 551.9 fF each on that
drawing, `vco_rc` bench at tt).
