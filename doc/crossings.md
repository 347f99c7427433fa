# Corner crossings

The sign-off corners pair slow transistors with high passives and 125 C, and fast transistors with low
passives and -40 C. A block can still fail where the ranges cross, so each block's shortest bench is run
once at the crossings below before the corners count as closed. These runs are made by hand and are not
part of CI. Every figure on this page is from the schematic unless it is marked as from the model.

| crossing | process | supply | temperature | resistors and capacitors | corner name |
|---|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 C | high | `ss` with `--at temp=-40` |
| fast and hot at low supply | ff | 1.71 V | 125 C | low | `ff_hot_low` |
| slow transistors, fast passives | ss | 1.71 V | 125 C | low | `ss_low_rc` |
| fast transistors, slow passives | ff | 1.89 V | -40 C | high | `ff_high_rc` |

## Running a crossing

The slow and cold crossing is the ss corner of `signoff/meitune.toml` at its other temperature end. The
other three need corners that the locked limits do not hold, so you add them in a configuration of your
own under `build/`, which is not committed. Write the following to `build/crossings/crossings.toml`:

```toml
include = "signoff/meitune.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ss_low_rc"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_high_rc"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
```

Then run one bench at one crossing from the project root, for example:

```
signoff sim signoff/meitune.toml lockdet --corner ss --at temp=-40 -j 1
signoff sim build/crossings/crossings.toml lockdet --corner ss_low_rc -j 1
```

The osc rows hold at both temperature ends, so the osc bench was run at both ends of ss_low_rc and
ff_high_rc as well. Give `--at temp=-40` or `--at temp=125` to run one end at a time. A bench whose rows
sample mismatch takes `--samples 0` here.

## Results

The osc bench and the fits of the loop bench first ran every deck at 1.8 V whatever the crossing's
supply (doc/failures/bench-supply.md). The osc lines below were run again after that fix, several at a
time on the shared machine, so their run times are not given; the loop line is from before it and its
model figures are void. The osc lines are from the schematic core with its 130 fF plate across the tank
and 150 fF of estimated wiring a node, and were not run again on the extracted core, whose bands sit
elsewhere (doc/failures/vco-extracted-band-plan.md). The pump, dtc, divider, lockdet and bias benches set the supply themselves or
take it from sign-off, so their lines stand.

In the command column, `M` stands for `signoff sim signoff/meitune.toml` and `X` for
`signoff sim build/crossings/crossings.toml`, each followed by `-j 1`. Run times are wall clock on the
shared machine, with at most two of these benches running at once.

| bench | crossing | figures | met | command | run time |
|---|---|---|---|---|---|
| osc | slow and cold | fout 0.951 to 1.495 GHz, overlap 91.1 %, start 0.150 us, varactor 6.30 % below and 4.89 % above | yes | `M osc --corner ss --at temp=-40` | |
| osc | fast and hot at low supply | fout 1.035 to 1.515 GHz, overlap 90.2 %, start 0.072 us, varactor 4.55 % below and 5.68 % above | yes | `X osc --corner ff_hot_low --at temp=125` | |
| osc | ss_low_rc, 125 C | fout 1.033 to 1.489 GHz, overlap 89.9 %, start 0.069 us, varactor 4.04 % below and 5.92 % above | yes | `X osc --corner ss_low_rc --at temp=125` | |
| osc | ss_low_rc, -40 C | fout 1.037 to 1.524 GHz, overlap 90.5 %, start 0.094 us, varactor 5.64 % below and 5.01 % above | yes | `X osc --corner ss_low_rc --at temp=-40` | |
| osc | ff_high_rc, -40 C | fout 0.955 to 1.508 GHz, overlap 91.0 %, start 0.100 us, varactor 6.41 % below and 4.76 % above | yes | `X osc --corner ff_high_rc --at temp=-40` | |
| osc | ff_high_rc, 125 C | fout 0.954 to 1.481 GHz, overlap 90.7 %, start 0.100 us, varactor 5.20 % below and 5.38 % above | yes | `X osc --corner ff_high_rc --at temp=125` | |
| divider | slow and cold | no wrong cycle, duty 52.5 %, div2 0.82 mA | yes | `M divider --corner ss --at temp=-40` | 2.9 min |
| divider | fast and hot at low supply | no wrong cycle, duty 51.0 %, div2 1.32 mA | yes | `X divider --corner ff_hot_low` | 3.1 min |
| divider | ss_low_rc | no wrong cycle, duty 50.8 %, div2 1.25 mA | yes | `X divider --corner ss_low_rc` | 2.4 min |
| divider | ff_high_rc | no wrong cycle, duty 48.8 %, div2 0.83 mA | yes | `X divider --corner ff_high_rc` | 3.2 min |
| lockdet | slow and cold | window 1.370 ns leading, 1.446 ns lagging | yes | `M lockdet --corner ss --at temp=-40` | 1.3 min |
| lockdet | fast and hot at low supply | window 0.704 ns leading, 0.763 ns lagging | yes | `X lockdet --corner ff_hot_low` | 1.1 min |
| lockdet | ss_low_rc | window 0.717 ns leading, 0.826 ns lagging | yes, after the fix below | `X lockdet --corner ss_low_rc` | 1.0 min |
| lockdet | ff_high_rc | window 1.143 ns leading, 1.215 ns lagging | yes | `X lockdet --corner ff_high_rc` | 3.1 min |
| bias | slow and cold | start 0.015 us, 13.3 uA an output | yes | `M bias --corner ss --at temp=-40` | 2 s |
| bias | fast and hot at low supply | start 0.014 us, 31.5 uA an output | yes | `X bias --corner ff_hot_low` | 2 s |
| bias | ss_low_rc | start 0.018 us, 32.9 uA an output | yes | `X bias --corner ss_low_rc` | 3 s |
| bias | ff_high_rc | start 0.009 us, 16.1 uA an output | yes | `X bias --corner ff_high_rc` | 3 s |

The figures use these limits: fout_min_ghz at most 1.17, fout_max_ghz at least 1.23, overlap at least
30 %, start at most 0.5 us, varactor range at least 3.2 % of f on each side of vdd/2 (an architecture
budget, printed as var_low_pct and var_high_pct), no wrong divider cycle, converter duty cycle 45 to 55 %,
lock window 0.6 to 1.6 ns on both sides, and bias start at most 1 us. The osc bench also checks that div2
divides in every band at all three tune voltages, and it did at every crossing.

The bias current reaches its extremes at the crossings: 13.3 uA at ss and -40 C and 33 uA at ss with low
passives. Both the oscillator and the dividers are fed from the bias cell in their benches, so these
spreads are in every figure above.

## Mended at a crossing

At ss_low_rc the lock window was 0.54 ns on the leading side, below its 0.6 ns limit, because the
detector's delay was mostly RC and did not slow with the transistors, while the PFD pulse it is measured
against did. The detector now starts each delay with a copy of the PFD reset path. See
`doc/failures/lockdet-low-passives.md`. The case stays covered through the rows lockdet_window_low and
lockdet_window_high only at the three sign-off corners, because a row cannot add a corner to the locked
limits. Rerun the ss_low_rc line above after any change to the lock detector, the PFD or the kit models.

## Other blocks

The bias cell's start-up branch stays on when cold at ss and at ff with high passives: its kick node sits
at 0.55 to 0.65 V instead of near vss (operating point of the osc bench deck, and the bias bench after
3 us). At ff_high_rc and -40 C the output current then depends on how the cell came up. It is 16.0 uA
from the operating point (osc bench at 1.89 V, ib_vco_ua; 13.3 uA when that bench still ran at 1.8 V) and 16.6 uA 2.9 us after a start from en (bias bench
deck). The osc rows were met with the lower current and the bias start with the higher one. The bias cell
belongs to its own bench, so the cell is left unchanged here.

The pump, dtc and loop benches belong to other parts. The pump and dtc benches were run once at each
crossing, one bench at a time, with `--samples 0`. The loop bench was started at the slow and cold crossing
only and stopped before its transistor runs ended. Figures are as the benches printed them, schematic
except where the row says model.

| bench | crossing | figures | met | command | run time |
|---|---|---|---|---|---|
| pump | slow and cold | ref spur -92.9 dBc, small gain 103.8 %, trim margin 4376 %, trim step 5.47 ps, I_cp 32.7 uA, mismatch 0.73 % | no, trim_step | `M pump --corner ss --at temp=-40 --samples 0` | 3.9 min |
| pump | fast and hot at low supply | ref spur -85.2 dBc, small gain 104.1 %, trim margin 841 %, trim step 3.71 ps, I_cp 79.9 uA, mismatch 1.11 % | yes | `X pump --corner ff_hot_low --at temp=125 --samples 0` | 4.0 min |
| pump | ss_low_rc | ref spur -94.5 dBc, small gain 104.1 %, trim margin 5891 %, trim step 4.10 ps, I_cp 82.3 uA, mismatch 1.19 % | yes | `X pump --corner ss_low_rc --at temp=125 --samples 0` | 3.6 min |
| pump | ff_high_rc | ref spur -97.1 dBc, small gain 98.9 %, trim margin 426 %, trim step 5.66 ps, I_cp 40.6 uA, mismatch 0.56 %, reset 163 ps | no, trim_step | `X pump --corner ff_high_rc --at temp=-40 --samples 0` | 4.9 min |
| dtc | slow and cold | range 1.314 ns, INL 1.42 ps, sampler resolves in 1.28 ns, q held | yes | `M dtc --corner ss --at temp=-40 --samples 0` | 5.6 min |
| dtc | fast and hot at low supply | range 1.244 ns, INL 0.88 ps, sampler resolves in 1.32 ns, q not held (bbpd_q_held = 0) | yes | `X dtc --corner ff_hot_low --samples 0` | 5.6 min |
| dtc | ss_low_rc | range 1.602 ns, INL 1.94 ps, sampler resolves in 0.81 ns, q not held | yes | `X dtc --corner ss_low_rc --samples 0` | 5.8 min |
| dtc | ff_high_rc | range 0.986 ns, INL 1.56 ps, sampler resolves in 0.56 ns, q not held | yes | `X dtc --corner ff_high_rc --samples 0` | 6.4 min |
| loop | slow and cold | (void: fits at 1.8 V) model fitted at this crossing: jitter 1.84 ps, fractional spur -54.5 dBc, gain error 0.69 %, bandwidth 1.49 to 2.17 MHz, peaking 0.86 dB, lock time 16.7 us, sweep held lock with vtune 0.68 to 0.96 V. The settling and transistor runs had not finished after 23 minutes and were stopped, so locked and power_mw were not measured | model rows yes, lock not run to the end | `M loop --corner ss --at temp=-40 --samples 0` | stopped at 23 min |
| loop | ff_hot_low, ss_low_rc, ff_high_rc | not run | not run | `X loop --corner NAME --samples 0` | |

Seen at these crossings, for the owners of those blocks:

- The sampler trim step of the pump bench (trim_step_ps) is 5.47 ps at ss and -40 C and 5.66 ps at
  ff_high_rc, over its 5 ps row. The dtc bench gives at most 3.72 ps for its own trim step figure at the same
  crossings, so the two benches do not measure the step the same way.
- The dtc bench's check that q holds through the cycle (bbpd_q_held) reads 0 at ff_hot_low, ss_low_rc and
  ff_high_rc. The sampler takes 0.56 to 1.32 ns to resolve a small lead at the crossings, against its 0.5 ns
  goal.
- The PFD reset pulse reads 163 ps in the pump bench at ff_high_rc, near the bottom of its 150 to 400 ps
  budget. The lockdet bench reads 256 ps there as the width of dn, so the two take the width at different
  points of the edges.

