# Loop: the transistor run closed while the tank start still moved vtune

The first transistor runs, closed 40 ns after start, showed the phase error growing from +52 to +308 ps
over ten cycles while vtune fell, so the correction looked wrong (loop bench, transistor run at tt).
Averaged over each cycle, every pump pulse did move vtune up, but by less than vtune was falling.

The oscillator's start pushes about 40 mV onto the tune line through the varactor gates, and that charge
relaxes into C1 through the filter resistor with a time constant of about 40 ns. A run closed at 40 ns
sees that relaxation as a steady frequency error. A first fix that started vtune lower by the shift seen
at 40 ns made it worse, because the shift is a transient and not an offset.

The transistor run now starts from the settled tune voltage of the settling run and closes 100 ns after
start, with a 150 ps error, so that each pump pulse moves vtune well above what is left of the
relaxation. vtune also carries a few mV of ripple at the tank frequency, so the bench compares 1 ns
averages on each side of a pump pulse.
