* Tank node wiring outside the drawn core
*
* The core's own tank wiring, 427 fF on outp and 421 fF on outn, is in its extracted netlist. What is left
* is the route from the core's pins to the divide-by-2 input beside it, about 100 um a node at the
* 0.1 fF/um of the wire-load rule; the coil's pi model holds its own leads.

.subckt vco_wires p n vss

* wire load, 100 um from the core's pin to div2
C1 p vss 10f
* wire load, 100 um from the core's pin to div2
C2 n vss 10f

.ends vco_wires
