# vco layout: lone gate pads under the first metal minimum area

## What was seen

The first sign-off DRC of the drawn core (`signoff run signoff/vco.toml --only drc,lvs`, first run of
layout/vco.tcl) reported 120 Magic and 40 KLayout errors of met1.6 (first metal area below 0.083 um2),
all on gate contact pads of single-finger and long-gate devices.

## Cause

Every device is generated with contacts at both gate ends (`topc 1 botc 1`), so that its diffusion sits
centred in the guard ring. Only one end of each gate is wired, and the generator's pad at the other end
is a 0.29 by 0.23 um first metal island of 0.067 um2.

## Fix

Each finger's pads at both ends are grown 0.13 um away from the diffusion in the top cell, which brings a
lone pad to 0.104 um2 and leaves the spacing to the source and drain strips as drawn. The next run had
no met1.6 error.
