# vco layout: notches at the dummy ties of the cross-coupled rows

## What was seen

The same first DRC run of the drawn core reported 28 Magic and 4 KLayout errors of met1.2 (first metal
spacing below 0.14 um), at both ends of the NMOS and PMOS cross-coupled rows.

## Cause

Each end dummy is tied to its guard ring by a first metal strap 0.23 um wide, and the contact pad for the
tie's stub is 0.32 um wide. The pad overhung the strap by 0.045 um on the device side and left notches of
0.04 um against the strap that joins the dummy's drain and source, which both checkers read as spacing
errors within one shape.

## Fix

The ring strap and the start of the dummy's joining strap now take the pad's 0.32 um width, so the pad
adds no step. The next run reported no met1.2 error.
