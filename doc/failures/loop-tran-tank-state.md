# Loop: the transistor run waited 300 ns for its own tank

The transistor run started the tank from a 20 mV nudge and placed its first reference edge 300 ns later,
because the switch nodes of the bank bits that are off recover from the tank's start through 100 kOhm
(loop-tank-settle.md). Of its 412 ns, 300 went on that wait, at about 16 ns a minute with every core busy:
some 26 minutes of each loop run (clean-clone run of a10accb, 8 cores).

A run of the oscillator, div2 and buffer alone (`benches/loop_tank.spice`, loaded as in the top) goes
at some 400 ns a minute, so the bench now lets that run settle for 400 ns at the loop's band and tune
voltage and starts the top from its state. It takes every node of the oscillator, div2 and buffer at the
time point nearest the coil current's last zero while the swing is positive, since `uic` starts the coil
with no current, and it fails if the swing still moves by more than 1 % over the last 4 ns or if the
current there exceeds a tenth of its peak. Both runs must name those nodes alike. The reference's anchor
then waits only for the logic's reset and a few divider cycles, at 60 ns, so the first reference edge
comes at 70 to 80 ns.

The first runs took the state at the last peak of the swing, where the coil current is 5 to 11 % of its
peak (it lags the swing by some 85 degrees at a Q of 10), and held the varactor gates (vtf) at the settled
tune voltage, as the deck held them before. vtune then fell 26 mV and vtf 38 mV within 1 ns of the start (tt), because vtf ripples by some
40 mV over a cycle and its charge at the peak is not its charge at the mean. Taking vtf at the peak as
well left vtune within 2 mV of its start over the 60 ns (ss).

The run's step is now the fit's 8 ps, in place of 5 ps. The trapezoidal rule slows a tank by about
(w h)^2 / 12, 0.12 % at 8 ps and 0.05 % at 5 ps at 2.4 GHz, and the fit reads its curve at 8 ps, so the
top at 5 ps ran some 0.07 % faster than the curve for that reason alone.

With both, the transistor run took 7 to 8 minutes in place of 26 (hand runs of the bench's transistor run at tt, ss
and ff from the settling runs of the clean-clone run of a10accb, three side by side, schematic),
counted every divider cycle right at every corner, and corrected with the right sign at tt and ss. The
tank alone at the loop's band and tune voltage ran above the fitted curve by 0.089 % at tt, 0.020 % at ss
and 0.269 % at ff (tank run at 400 ns, schematic): that gap, from the fit reading bands before their switch
nodes settle, is what is left of the difference between the top and the model (loop-tank-settle.md).
