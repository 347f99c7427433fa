# Switch drop at the top of the tune range

After the first pass the pump still gave 2.13 % up/down mismatch at out = 1.45 V at ss. An operating
point of the pump alone (schematic, ss, 1.71 V, 125 C, ib of about 20 uA from a resistor, up held on)
showed why: the 4 um PMOS switch dropped 59 mV at 47 uA, because its gate drive is only about 1.5 V
with the body on vdd. That left 38 mV across the PMOS cascode, which sat in triode.

The PMOS switches were widened to 16 um, which brought the same hand DC sweep to 1.35 % at ss and
1.39 % at ss and -40 C. Mismatch seeds then showed the mirrors as the next limit (up to 3.4 % at tt with
seed 4 of the hand sweep), so the PMOS and NMOS mirror devices were given four times the gate area at
the same W/L. The hand DC sweep (schematic, trim 5) then gave at most 0.94 % over tt, ss and ff at both
temperature ends, and at most 1.7 % over five mismatch seeds at tt.
