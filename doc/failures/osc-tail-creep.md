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

## Band steps at the default tolerance

To shorten the osc bench, its two band-step runs were tried at ngspice's default reltol (1e-3) with the
start run alone at 1e-5. The deck took the tolerance as a `.param reltol` that the bench set for the band
steps, and nothing else changed. The bench ran by hand at tt, ss and ff at -40 C (`signoff sim
signoff/meitune.toml osc --corner CORNER --at temp=-40`, extracted vco, other cells on their schematics),
two runs side by side and nothing else on the machine. The figures before are the clean-clone CI run of
fab245f (same netlist and conditions, every core busy).

Every band ran 0.04 to 0.12 % slower at 1e-3, before and after its step, and the drift 1 us after the
step grew. The band steps lie 0.3 to 1.3 us after fast falls, inside the stretch where the tail's gate
hangs on 800 kOhm, which points to the same creep as in the count window. The settling time is read
against a 0.1 % band, and it moved by up to 11.5 ns (band_settle_ns by 4.0 ns at tt). Every osc row was
still met, and every figure of the start run and the sweeps came out the same.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band_settle_24_20_ns | 30.9 | 29.0 | 48.2 | 36.7 | 14.5 | 13.7 |
| band_settle_16_8_ns | 53.0 | 49.0 | 84.6 | 84.7 | 26.0 | 24.6 |
| band_settle_ns | 53.0 | 49.0 | 84.6 | 84.7 | 26.0 | 24.6 |
| band_drift_24_20_pct | -0.004 | -0.007 | -0.000 | -0.029 | -0.008 | -0.010 |
| band_drift_16_8_pct | -0.006 | -0.012 | -0.002 | -0.008 | -0.011 | -0.016 |
| band 8 after the step (GHz) | 1.24477 | 1.24337 | 1.22260 | 1.22109 | 1.27297 | 1.27149 |
| count_drift_pct | -0.023 | -0.023 | -0.011 | -0.011 | -0.034 | -0.034 |
| start_us | 0.0949 | 0.0949 | 0.1381 | 0.1381 | 0.0726 | 0.0726 |

The run folders took the following minutes, from their first to their last file. The unchanged start run
took 0.80 to 0.87 of its CI time on the quieter machine, so most of the band steps' saving comes from the
tolerance.

| corner, -40 C | osc run before | osc run after | start run before | start run after | band steps before | band steps after |
|---|---|---|---|---|---|---|
| tt | 27.1 | 17.9 | 12.3 | 9.8 | 12.8 | 6.4 |
| ss | 24.1 | 17.3 | 10.9 | 9.5 | 11.1 | 5.7 |
| ff | 34.4 | 20.5 | 15.2 | 12.6 | 16.7 | 5.7 |

The band steps keep reltol 1e-5 and the deck is unchanged, because their figures moved.
