# Divide-by-2: over its current budget once fed from the bias cell

With its tails at 37.5 times the input device, div2 drew 1.46 mA at tt and -40 C, 1.76 mA at tt and 125 C,
1.73 mA at ff and -40 C and 2.04 mA at ff and 125 C (osc bench, schematic, signoff sim osc at each corner
and temperature end), against a budget of 1.5 mA at every corner.

The tails had been sized for 20 uA from a resistor to vdd. The bias cell gives 13.3 uA at ss and -40 C and
up to 33 uA hot with low passives (bias bench, schematic), so the tail current follows that spread of 2.5.

The tails are now 22.5 times the input device (w=45, six 7.5 um fingers, the same finger as before). div2
then draws 0.77 to 1.40 mA over the corners and temperature ends in the osc bench (most at ff and 125 C),
1.03 to 1.07 mA in the divider bench at the three corners, and at most 1.33 mA in the divider bench at the
crossings of `doc/crossings.md` (schematic). It still divides in every band at 0.35, 0.9 and 1.45 V of tune
at every corner, temperature end and crossing (osc bench, div_failing_bands = 0), and from a tank-like
drive at 1.8 and 3.0 GHz down to 13.3 uA of bias at ss and -40 C (divider bench, wrong_cycles = 0).
