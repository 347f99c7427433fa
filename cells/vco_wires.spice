* Tank node wiring outside the drawn core
*
* The core's own tank wiring, 413 fF on outp and 403 fF on outn, is in its extracted netlist, which every
* bench simulates. What is left is the route from the core's pins to the divide-by-2 input beside it, about
* 100 um a node at 0.1 fF/um. A run of the vco schematic leaves the core's wiring out and runs some 7 % high.

.subckt vco_wires p n vss

* wire load, 100 um from the core's pin to div2
C1 p vss 10f
* wire load, 100 um from the core's pin to div2
C2 n vss 10f

.ends vco_wires
