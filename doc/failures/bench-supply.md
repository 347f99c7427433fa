# Benches: the fits and the osc bench ran at 1.8 V at every corner

Every bench deck declares its own `.param vdd=1.8`. A command bench includes the sign-off header, which
sets `vdd` to the corner's supply, ahead of the deck's lines, and ngspice keeps the last value of a
parameter. The pump, dtc and loop scripts passed `vdd` to each run; the fit (`benches/fit.py`) and the
osc bench (`benches/osc.py`) did not. So every block fit of the model and every osc row ran at 1.8 V,
while the transistor run of the loop ran at the corner's 1.71 or 1.89 V.

This was the larger part of the tank gap under the lock row. At ss, 125 C, band 7 and 0.845 V, the
tank fitted at 1.71 V runs 0.85 % above the one fitted at 1.8 V (fits of the loop bench at ss,
schematic, before and after). The transistor run at ss started at the tune voltage of the curve fitted
at 1.8 V, so its tank ran fast of the model and the phase error walked away within ten cycles
(doc/failures/loop-ss-gain-preset.md). At ff the gap had the other sign (doc/failures/loop-ff-start.md).
With the supply right, the transistor run at ss locked; the rest of the gap was the unsettled tank of
doc/failures/loop-tank-settle.md.

Fix: `spice.run` sets `vdd` from the setting in every deck that declares its own, and refuses a run
that sets it itself, so no script can leave it out; a deck without one takes the header's.
tests/test_spice.py runs a deck that declares 1.8 V at 1.71 V and reads 1.71 V back, and a deck with
no `.param vdd` at the header's 1.89 V.

With the fit at the true supply, the first probe segment at ss, 125 C and 1.71 V was too short: the tank
reaches its amplitude about 18 ns after the nudge, and div2 was still locking when the segment's last
two windows were read, so the fit stopped with div2 at 1.56 GHz and the tank at 2.59 GHz. The probe's
first segment is now 40 ns in place of 25 ns.
