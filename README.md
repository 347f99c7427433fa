# meitune

meitune is a fractional-N clock generator IP for SKY130 at 1.8 V (5 % either way) and -40 to 125 C. It
takes a 100 MHz reference and puts out 1.17 to 1.23 GHz. A complementary LC oscillator at 2.4 GHz is divided
by two, and a multi-modulus divider under a first-order accumulator closes the loop. A digital-to-time
converter (DTC) delays each divider edge by the accumulator residue, so the divider's quantisation is
cancelled before the phase detector, and sign LMS trims the converter's gain from the sign of the phase
error taken by a sampling flop.

```
ref ──┬─────────────► pfd ─up/dn─► cp ──► lpf ──vtune──► vco ──► div2 ──► cml2cmos ─┬─► clk_out
      │                ▲  └─► lockdet                     ▲ b[4:0]                   │
      ├─► bbpd.d       │ fb                               │                          ▼
      │   bbpd.clk ◄───┴──── dtc ◄── mmd ◄────────────────┼──────────── p[2:0] ◄── logic
      │   q ──────────────────► logic    ▲ d[7:0], byp    │                       (rtl/)
      └── frac_acc and dtc_lms in rtl/: modulus, residue, converter code, gain and sampler trim
```

## Results

The figures below come from one `signoff run signoff/meitune.toml` of this tree, made by `.ci/run` on a
clean clone. Each is a schematic figure of the bench named in its row, at the corner where it is worst.
Nothing is extracted yet, and the model is not built yet.

| row | figure | worst | limit | where |
|---|---|---|---|---|
| range_low | osc.fout_min_ghz | 1.0355 GHz | at most 1.17 | ff, 125 C |
| range_high | osc.fout_max_ghz | 1.4573 GHz | at least 1.23 | ss, 125 C |
| band_overlap | osc.overlap_min_pct | 90.3 % | at least 30 | ff, 125 C |
| osc_start | osc.start_us | 0.146 us | at most 0.5 | ss, -40 C |
| ref_spur | pump.ref_spur_dbc | -97.8 dBc | at most -42 | ff |
| ref_spur_mismatch | pump.ref_spur_dbc | -95.2 dBc | at most -42 | tt, five seeds |
| dead_zone | pump.small_gain_pct | 101.5 % | at least 80 | ss |
| dtc_range | dtc.range_ns | 0.987 ns | at least 0.9 | ff |
| dtc_inl_mismatch (stretch) | dtc.inl_ps | 1.64 ps | at most 2.5 | tt, five seeds |
| bias_start | bias.start_us | 0.016 us | at most 1 | ss |
| lock_typical | loop.locked | 1 | at least 1 | tt |
| lock | loop.locked | 0 at ss, no value at ff | at least 1 | open, see `signoff/pending` |
| power | loop.power_mw | 9.75 mW | at most 22 | tt, transistor run |

Every row of the model bench, the logic bench and the flow is open, because those parts are not built
yet. The osc rows ran at both temperature ends of every corner.

## Running it

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the loop bench at one corner, and `doc/plots/loop_tt.png` of its lock transient |
| `make test` | unit tests of the logic and the measurement code, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make bench BLOCK=dtc CORNER=ff TEMP=-40` | one block's bench at one corner through `signoff sim` |

`make model`, `make fit`, `make tempsweep`, `make logic`, `make layout` and `make datasheet` belong to parts
that are not built yet. They stop with a message, and `signoff/pending` lists the parts.

## Tools

You need the following on the machine. `.ci/run` installs the Python packages from `requirements.txt`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items. |
| ngspice 45 with its XSPICE code models and `ivlng` | every bench, and d_cosim for the logic in the loop |
| Icarus Verilog 13 | the logic in the loop, and the cocotb tests |
| Python 3.11 with numpy, cocotb 2.1, pytest and matplotlib | bench scripts, tests and plots |
| SKY130 PDK (`sky130A`) under `$PDK_ROOT` | device models |

## Loop bench

The whole loop on transistors runs too slowly to settle within the 30 minutes allowed a corner (about 18 ns
of simulated time a minute at tt, see `doc/failures/loop-transistor-runtime.md`). The loop bench therefore
makes three runs at each corner, all in `benches/loop.py`:

1. A fit run of the oscillator and dividers on transistors at two tune voltages, which gives the output
   frequency, the oscillator gain and the divider delay at that corner.
2. A settling run with the oscillator and dividers behavioural (an XSPICE `d_osc` and a Verilog MMD, fitted
   from run 1) and every other block on transistors, with `frac_acc` and `dtc_lms` acting in d_cosim. It
   starts at FRAC 0x9000 from the preset band, the tune voltage that run 1 predicts, the typical DTC gain
   and a first reference edge 300 ps ahead of the feedback edge, and runs 2 us.
3. A transistor run of every analog block on transistors with the same logic, for ten reference cycles.
   It starts from the settled tune voltage of run 2, lets the tank's start settle for 100 ns, and closes
   with the feedback edge 150 ps late, which is inside the lock window.

Figures from run 2 start with `settle_`, figures from run 3 with `tran_`, and `fit_` from run 1. `locked` is
1 when run 2 holds lock (64 consecutive reference cycles inside the lock detector's window with the output
count right, held to the end, and the 64-cycle mean phase error settled within 20 ps) and run 3 shows the
right output count in every divider cycle and a correction of the right sign (every pump pulse of a
cycle with 30 ps or more of error moves vtune the way that error asks, and the error shrinks). `power_mw` is the supply power of run 3,
averaged over its last whole reference cycles, so it comes from transistors alone. The bench stops with an
error when the transistor deck holds any behavioural element.

`doc/plots/loop_tt.png` shows the settling run at tt from the sign-off run above (schematic blocks around a
behavioural oscillator and dividers). The pump is enabled 1 ns before the first compared edge, yet the
300 ps error holds for about ten cycles before vtune moves. The pump's own start from `en` is the likely
cause, and it has not been traced yet.

## Analog top

`cells/meitune.spice` connects every cell. Its pins are:

| pin | direction | use |
|---|---|---|
| ref | in | 100 MHz reference |
| clk_out | out | 1.17 to 1.23 GHz output, for up to 100 fF |
| fb, q | out | DTC output (the logic's clock) and sampler output, to the logic |
| lock | out | lock detector, high outside the window |
| vtune | analog | tune line, for test |
| ib_buf | out | spare 20 uA bias current |
| en_bias, en_vco, fast, en_cp, preset | in | sequencer controls |
| b0 to b4 | in | band, from search or override |
| t0 to t3 | in | pump trim, I = Inom (5 + code) / 10 |
| p0 to p2 | in | MMD modulus, N = 8 + 4 p2 + 2 p1 + p0 |
| d0 to d7, byp | in | DTC code and bypass |
| o0 to o3 | in | sampler reference delay trim |
| vdd, vss | supply | 1.8 V |

## Folders

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the SystemVerilog logic |
| `benches/` | ngspice decks and the scripts that run and measure them |
| `tb/` | cocotb tests of the logic |
| `signoff/` | `meitune.toml`, the locked limits and `pending` |
| `doc/` | design review, notes of design failures, plots |
| `tests/` | tests of the measurement code, inputs the project writes (`cases/`), deliberate test bugs (`faults/`) |
