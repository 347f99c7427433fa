# Loop: the fit and the transistor run read the tank before it had settled

With every run at the corner's supply (bench-supply.md), the transistor run at ss locked (count and
correction right), but its step response left the model's by 137 % of the step (loop bench, ss,
schematic). The top's own clk frequency, against the fitted curve at its own mean tune voltage, went
from 0.00 % at 40 ns to -0.20 % at 190 ns, so the error walked some 12 ps a cycle away from the model.

A hand run of the tank alone in band 7 at 0.80 V (ss, 125 C, 1.71 V, the fit's deck held at one point, schematic) shows
why: its output fell from 1.2173 GHz over 40 to 60 ns to 1.2121 GHz at 80 ns and 1.2088 GHz at 380 ns.
The switch nodes of the bank bits that are off sit on 100 kOhm to the tank, and recover from the
tank's start over some 300 ns. Holding fast high through the start changed nothing (1.2090 GHz at
380 ns), so the tail filter is not the cause. The fit read band 7 about 90 ns after the tank started
and gave 1.2131 GHz at 0.80 V, 0.36 % above the settled tank; the transistor run began its ten cycles
90 ns after its start, and its tank was still falling.

Fix, in the benches only: the fit's first segment is 300 ns in place of 80 ns, a band step 20 ns in
place of 12 ns and a tune step 100 ns in place of 55 ns, and the transistor run's first reference
edge comes at 300 ns in place of 90 ns (its bound goes from 20 to 30 minutes). The fit then gave
1.2091 GHz for band 7 at 0.80 V, 0.02 % from the tank run at 380 ns, and its largest drift over the last
4 ns of a point fell from 0.058 % to 0.034 % (loop bench fits at ss and tt, schematic). The transistor
runs then locked at tt and ss with step gaps of 10.5 % and 6.3 % against the model (loop bench,
schematic, compared cycle by cycle, see loop-step-baseline.md).

At ff the top's settled tank in band 16 at 0.913 V still ran 0.33 % above the fitted curve. Band 16 is
read 40 ns after bits 0 to 3 turn off, and a bit's switch node recovers through 100 kOhm, some 150 ns a
time constant for bit 4. A fit that waited 500 ns after any step that turns bit 3 or 4 off, and took
each sweep band's tune voltages in a row, was tried at all three corners (loop bench, schematic). It
brought band 16 at ff to 0.04 % of a tank run held at that point, but the gain of band 6 at ss and
-40 C between 0.70 and 0.75 V read 315 MHz/V against 265 MHz/V from two tank runs held at those
voltages (the first schedule read 275 MHz/V), bw_max_mhz at ss rose to 3.39 MHz, and the transistor run
at ss no longer locked (correction check failed, step gap 23 %). At ff that run locked, with a step gap
of 54 % against the model. The spline through five tune points of
two sweep bands cannot follow the curve closely enough for either schedule (fit_tune_curves in
signoff/pending), so the first schedule stays. A tank run alone in band 16 at ff with the top's own
div2 loads (cml2cmos and 2 fF) ran 0.03 % above the fit's deck, and the top itself 0.11 % above that,
for a reason not found.
