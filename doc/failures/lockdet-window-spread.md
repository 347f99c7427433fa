# Lock window spread with inverter delays

The first lock detector delayed ref and fb through four kit inverters, two of them loaded with
cap_mim_m3_1. With 4 x 4 um capacitors the delay was 0.6 ns at tt and q read high from the start of
the phase ramp, and with 6 x 6 um capacitors (1.09 ns) the window was only 0.63 ns lagging and 0.61 ns
leading. The window is smaller than the delay by the time from the fb edge to the end of the up pulse,
which the PFD puts at about 0.45 ns at tt (its clock-to-Q plus its reset), not just the 0.28 ns reset
pulse. With 7 x 7 um capacitors the lockdet bench (schematic) gave 0.94 and 0.92 ns at tt and 1.65 and
1.61 ns at ss. At ff q read high at the first cycle of the ramp, so that window was 0.56 ns or less.
A spread of three from ff to ss cannot fit in 0.6 to 1.6 ns.

The cause is that the whole delay was gate delay, which at ss, and more so at ss and -40 C, slows
far more than the window allows. The fix is two RC stages of res_high_po and cap_mim_m3_1 in each
chain, driven by wide inverters so that their on-resistance stays small against the resistor. The
passive corners still move the RC delay by about a factor of two from ff to ss, so the window now
spreads by about that factor. With 15 kohm and 45 fF a stage the lockdet bench (schematic) gave 0.72
and 0.66 ns at ff, 1.00 and 0.91 ns at tt, 1.37 and 1.24 ns at ss, and 1.49 and 1.37 ns at ss and
-40 C (lagging and leading).
