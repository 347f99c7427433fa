# Sense: replica resistor sized for the wrong current

The first sense cell took its replica current as a fifth of the pump current and used five times the
filter resistor. Its legs copy the pump's NMOS legs, which carry the up current divided by the gain of
the pump's PMOS mirror (2.5), not by 5. The DC deck of the pump bench (schematic, tt, 1.8 V, 27 C, run by
hand) gave a replica drop of 0.910 V at code 5 against 0.452 V of I R in the pump, and hi read 1 at
every code above 0.

The replica is now 2.5 times the filter resistor, built from five segments equal to the two of the
filter resistor. The same deck then gave 0.457 V at code 5.
