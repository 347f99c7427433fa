# Tank kick in the oscillator gain deck

The pump bench started its oscillator deck with the tank nodes 0.3 V either side of vdd/2. With the
reworked oscillator the coil is a short in the operating point, so that kick drives amperes through
it. A hand run of the deck (schematic, tt, 1.8 V, 27 C, band 15) had reached only 61 ps of simulated
time after 5 minutes, with ngspice stepping at about 1e-16 s.

The kick is now 10 mV either side of vdd/2, and the gain is measured over 50 periods from 25 ns. The
same run then took 7 s and gave 2.3136 and 2.3564 GHz at 0.85 and 0.95 V (428 MHz/V). A window from
20 ns gave 427 MHz/V, so the oscillator has settled by then.
