* Tank route outside the drawn core

.subckt vco_wires p n vss

* The drawn core's own wiring comes with its extracted view, so this is only the route from its outp and
* outn pins to the coil and div2, taken as up to 100 um of 4 um top metal with margin (estimate)
C1 p vss 20f
C2 n vss 20f

.ends vco_wires
