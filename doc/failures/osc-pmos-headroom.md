# Oscillator: PMOS pair too small for the supply

With a PMOS pair of w=40 l=0.15 and an NMOS pair of w=16 the core drew 1 mA and did not oscillate
(tank swing 70 mV, schematic, tt, band 16, 0.9 V tune).

pfet_01v8 carries only about 9 uA per um at 0.9 V source-gate voltage (schematic, tt, DC sweep of
w=10 l=0.15). The PMOS pair therefore set the current, the tail fell into triode at 37 mV, and the loop
gain stayed below one. The same low tank common mode (0.88 V) also starved the divider's clock pair.

The PMOS pair is now w=120 nf=24, which lifts the tank common mode to about 1.05 V and gives a combined
transconductance of about 14 mS at the start-up bias.
