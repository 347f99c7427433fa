# Pump: slow start after enable

In the settling run at tt the 300 ps phase error held for about ten reference cycles after en_cp rose.
The first pump held its PMOS bias node pb at vdd and its NMOS bias node nb at vss while disabled. After
en, the 10 to 20 uA of the trim legs had to pull pb down across about 750 um2 of mirror gate (some
6 pF), which takes a few hundred ns.

The mirrors now stay biased whenever ib_cp flows. A wide switch between each output source and its
cascode (XM60, XM61) opens while en is low, so no current reaches out or dump. An always-on copy of each
switch sits in the reference branches to keep the drops matched. The pump bench (schematic, `signoff sim
signoff/meitune.toml pump --corner tt --samples 0`) then gave enable_ns = 2.68 at 27 C, 3.19 at -40 C and
2.40 at 125 C, from en at vdd/2 to 90 % of the current.

A first try put the blocking switches in series with the out switches (XM31, XM35). That added a node
between the cascode and out whose charge is exchanged at every switch event, and the balance offset moved
from +8.0 to +57 ps at tt (servo run of the pump bench, schematic). With the PMOS block alone it was
+63 ps and with the NMOS block alone +2.7 ps. With a matched always-on copy in the dump paths it was still
+35 ps. Below the cascode the switches are static during lock and the balance stayed at +8.0 ps.
