# Oscillator: the tail current creeps once fast falls

## What was seen

The osc bench's start run goes on past fast's fall through the search's first count window. At ss and
-40 C the output fell from 1.19476 to 1.18645 GHz between 0.2 and 2.76 us after fast fell, -0.696 %,
where one count of the search is 0.26 % (osc bench, schematic, clean-clone CI run of 6361bc9, stopped after
the osc bench). At the other temperature ends of tt, ss and ff it moved -0.057 to -0.160 %. On the
extracted core the same run read -0.359 % at ss and -40 C and -0.030 to -0.075 % elsewhere (`signoff run
signoff/meitune.toml --only spec`, extracted vco).

Over that stretch the core's current rose from 2.10 to 2.53 mA and the tank swing from 1.80 to 2.14 V
(schematic), while the varactor channels and gates held within 5 mV. While fast is high, XM8 ties the
tail's gate to the bias input. Once it falls, the gate hangs on 800 kOhm and 3 pF.

## Cause

The simulator's tolerance, not the cell. The same start run repeated at reltol 1e-5, nothing else changed,
read -0.016 % with the core's current within 2.03 to 2.05 mA throughout (hand run of that run's deck, ss,
-40 C, schematic). On the extracted core the osc bench with its start deck at reltol 1e-5 read -0.011 % at
ss and -40 C (against -0.359 % at the default) and -0.016 % at ff and 125 C (against -0.066 %) (`signoff
sim signoff/meitune.toml osc`, extracted vco, one temperature end each). The default current tolerance
charges a node held only by 800 kOhm, as it charged the channel nodes on 8 MOhm
(doc/failures/osc-bench-channel-charge.md).

## Fix

`benches/osc_start.spice` runs at reltol 1e-5. Its start run took 11 minutes at ff and 125 C with every
core busy (file times of that run); the osc bench's share of CI is in the README's Sign-off time.
