* Tank node wiring

.subckt vco_wires p n vss

* wire load
C1 p vss 150f
* wire load
C2 n vss 150f

.ends vco_wires
