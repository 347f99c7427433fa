# meitune

meitune is a fractional-N clock generator IP for SKY130 at 1.8 V (5 % either way) and -40 to 125 C. It
takes a 100 MHz reference and puts out 1.17 to 1.23 GHz. A complementary LC oscillator at 2.4 GHz is divided
by two, and a multi-modulus divider under a first-order accumulator closes the loop. A digital-to-time
converter (DTC) delays each divider edge by the accumulator residue, so the divider's quantisation is
cancelled before the phase detector, and sign LMS trims the converter's gain from the sign of the phase
error taken by a sampling flop. A replica of the pump current times the filter resistance sets the pump
trim in every mode, so the loop bandwidth holds over corners and temperature.

```
ref ──┬─────────────► pfd ─up/dn─► cp ──► lpf ──vtune──► vco ──► div2 ──► cml2cmos ─┬─► clk_out
      │                ▲  └─► lockdet ──► lock    ▲ t[3:0]  ▲ b[4:0]                   │
      ├─► bbpd.d       │ fb                       │         │                          ▼
      │   bbpd.clk ◄───┴──── dtc ◄┬─ mmd ◄────────┼─────────┼──────────── p[2:0] ◄── meitune_ctrl
      │                           └─ div_out ─────┼─────────┼───────────────────────►
      │   q ──────────────────────────────────────┼─────────┼───────────────────────► (rtl/)
      └── sense: replica I_cp R at code s[3:0] ──► hi ────────────────────────────────►
```

Only a sign-off run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every
failure on the list of open items in `signoff/pending`, which `make test` prints at its end.

## Getting started

On a fresh machine with the tools below, these two commands install the Python packages and run every test
and the whole sign-off:

```
python3 -m pip install -r requirements.txt
make test
```

`.ci/run` does the same and prints how long it took.

## Results

Each figure below comes from the sign-off run made by `.ci/run` on a clean clone at commit 4fa1c5f
(`signoff run signoff/meitune.toml`, SIGNOFF PASS, 8 cores; the time is given under Sign-off time below).
The transistor benches that hold the oscillator (osc, pump, trim, model and loop) simulate the drawn core's
extracted netlist with every other block on its schematic; the other benches run schematics alone. Each
figure is worst among the corners that its row judges. The model rows come from the model fitted to the
block runs at that corner, the oscillator extracted, and the flow rows from the routed logic. The step
figures are the largest cycle-by-cycle gap to the model.

| row | figure | worst | limit | where |
|---|---|---|---|---|
| lock_typical | loop.locked | 1 | at least 1 | tt |
| lock | loop.locked | 1 at tt, ss and ff | at least 1 | every corner |
| power | loop.power_mw | 8.81 mW (7.70 at ss and 10.10 at ff, not judged there) | at most 22 | tt, transistor run |
| step_agreement | loop.step_mismatch_pct | 14.91 % at ss (6.78 at tt, 4.03 at ff) | at most 20 | ss |
| jitter | model.jitter_ps | 1.727 ps (estimate, channel common mode included; 2.41 at ss, not judged there) | at most 3 | tt |
| frac_spur | model.frac_spur_dbc | -45.0 dBc | at most -38 | ff |
| dtc_gain_error (stretch) | model.dtc_gain_error_pct | 1.13 % | at most 2 | ff |
| bw_low | model.bw_min_mhz | 1.267 MHz | at least 1.2 | ff |
| bw_high | model.bw_max_mhz | 2.027 MHz | at most 3 | ss |
| peaking | model.peaking_max_db | 1.63 dB | at most 2 | ff |
| lock_time | model.lock_time_us | 21.02 us | at most 25 | ss |
| sweep_locked | model.sweep_locked | 1 | at least 1 | every corner |
| sweep_vtune_low | model.sweep_vtune_min_v | 0.642 V | at least 0.35 | ss |
| sweep_vtune_high | model.sweep_vtune_max_v | 1.094 V | at most 1.45 | ff |
| range_low | osc.fout_min_ghz | 1.0001 GHz | at most 1.17 | ff, -40 C |
| range_high | osc.fout_max_ghz | 1.2922 GHz | at least 1.23 | ss, 125 C |
| band_overlap | osc.overlap_min_pct | 86.6 % | at least 30 | ff, 125 C |
| osc_start | osc.start_us | 0.151 us | at most 0.5 | ss, 125 C |
| ref_spur | pump.ref_spur_dbc | -101.3 dBc | at most -42 | ff |
| ref_spur_mismatch | pump.ref_spur_dbc | -100.0 dBc | at most -42 | tt, five seeds |
| dead_zone | pump.small_gain_pct | 101.4 % | at least 80 | ss |
| dtc_range | dtc.range_ns | 0.9863 ns | at least 0.9 | ff |
| dtc_inl_mismatch (stretch) | dtc.inl_ps | 1.102 ps | at most 2.5 | tt, five seeds |
| bias_start | bias.start_us | 0.018 us | at most 1 | ss |
| logic_tests | logic.tests | 13 | at least 10 | no corner |
| logic_failures | logic.failures | 0 | at most 0 | no corner |
| flow_setup | flow.setup_slack_ns | 0.083 ns (fast corner 0.222) | at least 0 | slow corner |
| flow_hold | flow.hold_slack_ns | 0.053 ns (slow corner 0.199) | at least 0 | fast corner |
| flow_drc | flow.drc_violations | 0 | at most 0 | routed logic |
| flow_lvs | flow.lvs_mismatches | 0 | at most 0 | routed logic |
| flow_antenna | flow.antenna_violations | 0 | at most 0 | routed logic |
| logic_power (stretch) | flow.power_mw | 6.02 mW | at most 3 | tt, missed |
| total_power_mw (goal) | power + logic_power | 14.83 mW | at most 22 | tt |
| trim_margin (project) | trim.trim_margin_pct | 67.0 % | at least 0 | ff, 125 C |
| trim_margin_mismatch (project) | pump.trim_margin_pct | 215.2 % | at least 0 | tt, five seeds |
| trim_step (project) | trim.trim_step_ps | 3.71 ps | at most 5 | tt, -40 C |
| divider_range (project) | divider.wrong_cycles | 0 | at most 0 | every corner |
| converter_duty (project) | divider.duty_pct | 48.9 % | 45 to 55 | ff |
| lockdet_window_low (project) | lockdet.window_min_ns | 0.652 ns | at least 0.6 | ff |
| lockdet_window_high (project) | lockdet.window_max_ns | 1.369 ns | at most 1.6 | ss |
| lms_cases (project) | lms.failures | 0 | at most 0 | no corner |
| osc_count_drift (project) | osc.count_drift_pct | -0.032 % (-0.003 to -0.028 % elsewhere) | -0.26 to 0.26 | ff, -40 C |
| osc_band_settle (project) | osc.band_settle_ns | 75.4 ns | at most 150 | ss, -40 C |

The loop locks at every corner on the extracted core. The bands of the extracted core sit lower than the
schematic's, because the drawn wiring puts 561.4 fF on each of outp and outn, and the varactors were grown
by an eighth to hold the loop's bandwidth (doc/failures/vco-tank-resistance.md). The searches of the model
bench lock in bands 0 to 12 over the corners and temperature ends; at ss 8 of its 12 searches end in band 0,
the top of the bank, which is open in `signoff/pending` (band_plan_top). The loop bench puts the lock
band's fitted curve through a run of the tank at its lock voltage, where the fit had read 0.041 % off at tt,
0.067 % at ss and 0.112 % at ff (`fit_lock_gap_pct`), and the transistor runs, which start from the nodes
of that tank run, ran within 0.0063 % of the fitted curve ahead of their first reference edge
(`tran_free_gap_pct`). The flow bench
routes the logic to a GDS that is clean in Magic DRC, Netgen LVS and check_antennas, and meets setup and
hold at the slow and fast Liberty corners with the 5 % derate: fb and div at their shortest period in lock
(7.85 ns), the paths that run only while band search holds the datapath at 5.5 ns, and p registered on div
and constrained to the MMD's load (`flow/meitune_ctrl.sdc`, `doc/modulus-timing.md`). The loop bench gives
the logic's outputs the routed delays of that run (`flow/delays.toml`), and its settling run read no late
modulus at tt, ss or ff (`settle_late_reads` 0).

The drawn oscillator core (`doc/vco_layout.md`) has zero DRC errors in the kit's deck and Magic's full
rules, an LVS match, and vco_cover, the least margin by which its extracted bands cover 2.34 to 2.46 GHz,
at 111.2 MHz (ff, 125 C, extracted) against at least 0. Its area is 135,574 um2 and its wiring 6176 fF
(`vco.wiring_fF`), 561.4 fF on each of outp and outn. On its resistance and capacitance extraction
(`vco_rc` bench, same run) the core starts at every point of the bench, the ground drop (10.96 mV) and the
balance of the two tank nodes (0.01 % in wiring capacitance, 1.53 % in loss) are met, and five rows are
open in `signoff/pending`: tank Q 19.0 % of the capacitance-only figure, swing 30.7 %, tail current
18.8 % low, band frequency 2.30 % low (each at ss) and the PMOS sources 35.2 mV below vdd (tt). So
`signoff run signoff/vco.toml` ends SIGNOFF OPEN.

A release run, `signoff run signoff/meitune.toml --release`, was last made on a clean clone of fab245f,
where it ended SIGNOFF FAIL (exit 1) on flow_setup alone (-11.06 ns at the slow corner then), since a
release admits no open row; the lock, 39 of 40 rows, the goal and the three planted faults passed. It was
not run again on 4fa1c5f, whose sign-off run of the loop above ends SIGNOFF PASS with no row open.

## Sign-off time

No script bounds a run by wall clock. Each run ends at its own stop time, each search after its count, and
sign-off's `minutes` on a bench is the only guard against a hung run. `.ci/run` prints its wall time, the
number of cores and the minutes of each bench's runs, from the first to the last file of each run folder.

On this 8-core machine the clean-clone run of 4fa1c5f took 84 min 30 s: 1.8 minutes of unit tests,
52.8 minutes of sign-off of the loop's rows, 22.1 minutes of its planted faults (SIGNOFF PASS) and about
8 minutes for the oscillator's layout, extraction and sign-off (SIGNOFF OPEN, its five resistance rows on
the pending list). The run folders of the loop's sign-off run add up as follows.

| bench | runs | minutes each | minutes in all |
|---|---|---|---|
| osc | 6 | 23.0 to 35.4 | 173.3 |
| loop | 3 | 14.2 to 15.9 | 44.6 |
| model | 3 | 8.9 to 10.4 | 28.9 |
| dtc | 8 | 2.0 to 4.2 | 26.7 |
| flow | 1 | 20.5 | 20.5 |
| pump | 8 | 1.8 to 3.1 | 17.1 |
| trim | 6 | 2.0 to 2.4 | 13.2 |
| divider | 3 | 2.6 to 3.1 | 8.8 |
| lockdet | 3 | 1.2 to 3.1 | 5.7 |
| lms, logic, bias | 5 | | 3.3 |
| all | 46 | | 342.1 |

The osc bench's start deck runs at reltol 1e-5 (doc/failures/osc-tail-creep.md), for the start run
through the search's first count window and for both band steps. The flow bench starts only when a worker
frees up after the osc runs, so it ends the loop's sign-off. The planted faults took 22.1 minutes, most of
it the DTC fault's model bench at three corners (33.6 minutes of runs). The drawn core's runs took 17.9
minutes: its six vco runs 3.6 and its two vco_rc runs 14.3, each a corner on two ngspice processes. CI's
30-minute aim is not met (`ci_time` in `signoff/pending`).

The sign-off runs of 92a7009 added up to 281.8 minutes and those of 6161696 to 483.5 minutes on this
machine (`sim_time` in `signoff/pending`). The solver, step and save settings that were tried either moved
a figure or saved no time (doc/failures/signoff-sim-time.md). Two clean-clone runs with the same benches
differed by up to 15 % in time with the host's load.

## Start-up and modes

The logic runs on the reference clock, and its accumulator, converter code, LMS and search counter run on the
DTC output. After reset every block is off. Clearing pd in CTRL starts the sequence below.

| state | what happens | length |
|---|---|---|
| off | every enable low | until pd is cleared |
| bias | en_bias rises | 100 reference cycles |
| oscillator | en_vco and fast rise, the pump trim search starts | 50 cycles |
| search | fast falls, preset holds vtune at vdd/2, modulus 8, converter bypassed; b[4:0] is decided from the MSB down, each trial after 20 cycles of settling and a count over 256 cycles | about 13.8 us |
| close | preset falls and the pump is enabled | until 64 cycles in a row inside the lock window |
| locked | LMS runs; loss of lock is 4 cycles outside the window in any 16 | |

The fractional spur meets its row once LMS has settled, which from the reset DTC_GAIN takes up to 77824
reference cycles (0.78 ms) after lock at 0x8148 at ss and at ff, a model figure from
`make model CORNER=ss FRAC=0x8148` and its ff run on the fits of the clean-clone CI run of 4fa1c5f in
`model/params/`. Writing DTC_GAIN near the corner's gain before you clear pd shortens it.

The search keeps a trial bit when the count of DTC output edges is at or above 32 (11 + FRAC / 2^15). When the
result is band 0, one more window counts band 0 itself. search_fail is set when the final band's count is
more than 12 counts off the target. After 4096 cycles without lock the search runs again. With band_ovr set
the band comes from CTRL, the loop closes once the pump trim search has ended, and a retry presets vtune and
closes again without a search.

The pump trim (icp_trim, I = Inom (5 + code) / 10) comes from the sense cell unless icp_ovr is set. When the
bias wait ends, a 4-bit successive approximation on s[3:0] finds the largest code whose replica I R is below
its target (0.3 vdd), waiting 32 cycles before each sample of hi. In every mode the logic then tests
icp_trim - 1 and icp_trim + 1 every 4096 cycles and moves icp_trim one code toward the target, so the
bandwidth follows temperature.

A write of FRAC restarts from the search, with LMS held and G kept until lock returns. In integer mode N is
12, the accumulator and LMS stop and the converter is bypassed. A change of int_mode takes effect through
the off state, and setting pd returns to off from any state.

## Registers

The register port (address, write_data, write, read_data) runs on the reference clock. Writes in the first
two reference edges after reset are ignored.

| address | register | bits | reset |
|---|---|---|---|
| 0 | FRAC | [15:0] frequency word, f_out = (11 + FRAC / 2^15) f_ref | 0x8000 |
| 1 | DTC_GAIN | [13:0] preset of G, in 1/32 of a converter step per output period | 5556, the tt fit (`rtl/dtc_gain_reset.svh`) |
| 2 | CTRL | [0] pd, [1] int_mode, [2] band_ovr, [7:3] band, [8] lms_en, [11:9] lms_mu, [12] icp_ovr, [16:13] icp_trim | 0xAF81 (powered down, fractional, band 16, LMS on, lms_mu 7, icp_trim 5) |
| 3 | STATUS | [0] lock, [1] lol (sticky, write 1 to clear), [2] search_fail, [3] lms_sat, [6:4] state, [11:7] band, [15:12] icp_trim, [29:16] G | read only |

The state field reads 0 off, 1 bias, 2 oscillator, 3 search, 4 close and 5 locked. A new lms_mu takes effect
after the next search or from off.

## Running it

| command | what it does |
|---|---|
| `make test` | unit tests of the logic, the model and the measurement code, side by side on every core, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make bench BLOCK=dtc CORNER=ff TEMP=-40` | one block's bench at one corner through `signoff sim` |
| `make dtc-sweep CORNER=ss` | the converter over all 256 codes at one corner (`TEMP=` for another temperature), to check the dtc bench's INL against |
| `make loop CORNER=ss` | the loop bench at one corner (fit, settling run, transistor run and step comparison), and `doc/plots/loop_CORNER.png` of its settling run |
| `make fit CORNER=ss` | the model bench at one corner, keeping its fitted parameters in `model/params/ss.toml` |
| `make model FRAC=0x5A3C MODE=frac` | the time-domain model from a cold start: lock time, jitter, worst spur, bandwidth, peaking and a lock transient plot under `build/model/` (`MODE=int` for integer mode, `CORNER=` for another fit) |
| `make tempsweep` | band search at each temperature end, then a sweep to the other end |
| `make logic` | the cocotb bench of `meitune_ctrl` closed around the model, the unit tests of the loop logic, and synthesis of `rtl/` by Yosys with no latch |
| `make layout` | the oscillator core drawn by `layout/vco.tcl` in batch Magic, GDS and .mag under `build/layout/`; `make signoff` builds and extracts it first (`make extract`), and `signoff run signoff/vco.toml` checks DRC and LVS, extracts it and runs the `vco` bench (`vco_cover`) and the `vco_rc` bench, which compares its resistance and capacitance extraction with the capacitance-only one |
| `make extract` | `make layout`, then the drawn core's extraction (`signoff extract signoff/vco.toml vco -D netlist=`) with identical fingers joined by `layout/join.py` into `build/layout/vco_joined.spice`, the vco netlist of every loop bench and of the `vco` bench, and each net's drain and source diffusion checked against the GDS by `layout/diffusion.py`; run it before `make bench`, `make fit` or `make loop` |
| `make layout-plot` | `doc/plots/vco_layout.png` from the built GDS |
| `make plots` | the model plots in `doc/plots/` from `model/params/$(CORNER).toml`, and the bandwidth of the tt, ss and ff fits over temperature |
| `make datasheet` | `doc/datasheet.md` from the last sign-off run in `build/signoff/meitune/`, this file and `doc/plots/` |
| `make flow` | `meitune_ctrl` through the OpenROAD flow for sky130hd to a routed GDS under `build/flow/` (`FLOW_THREADS=2` by default), then Magic DRC, Magic extraction with Netgen LVS, check_antennas, timing at the slow and fast corners and power at the LMS workload, each step printed as it starts |

`model/README.md` describes the model and its figures, and `doc/vco_layout.md` the drawn core.

The datasheet `doc/datasheet.md` is generated by `doc/datasheet.py`, and you should not edit it. It copies
the opening paragraph and block diagram of this file and its sections Analog top, Registers and Start-up and
modes, so you change those here and run `make datasheet` again. Its table of rows comes from the last sign-off
run, and `make datasheet` stops with an error when that run's `spec/table.md` or `spec/values.csv` is missing
or cannot be read.

## Tools

You need the following on the machine. `.ci/run` installs the Python packages from `requirements.txt`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items. |
| ngspice 45 with its XSPICE code models and `ivlng` | every bench, and d_cosim for the logic in the loop |
| Icarus Verilog 13 | the logic in the loop, the cocotb tests, and the flow's power workload on the routed netlist |
| Yosys with `read_slang` | the synthesis test of `rtl/`, and synthesis in the flow |
| OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD and KLayout | `make flow` and the flow bench, on the kit's sky130hd platform |
| Magic and Netgen with the kit's `sky130A` setup | DRC, extraction and LVS of the routed logic and of the drawn oscillator core |
| Python 3.11 with numpy, cocotb 2.1, pytest, pytest-xdist and matplotlib | bench scripts, the model, tests and plots |
| SKY130 PDK (`sky130A`) under `$PDK_ROOT` | device models, the Magic device generators and rules, and the sky130hd cells' Liberty, Verilog, SPICE and rule decks |

## Benches

Every block bench feeds its blocks from the bias cell. Each bench's circuit is a plain deck in `benches/`,
and where a script drives it, the script sets parameters and runs ngspice through `benches/spice.py`.

| bench | what it runs | rows |
|---|---|---|
| osc | the extracted vco, coil, the route to div2 and div2, every band at 0.35, 0.9 and 1.45 V, a start from en on through the search's first count window, and the band steps 24 to 20 and 16 to 8 | range_low, range_high, band_overlap, osc_start, osc_count_drift, osc_band_settle |
| pump | pfd, cp, lpf, sense, bbpd and lockdet with the oscillator gain measured in the same run | ref_spur, ref_spur_mismatch, dead_zone, trim_margin_mismatch |
| trim | the pump's balance offset and the sampler's decision points alone (`benches/pump.py --trim`) | trim_margin, trim_step |
| dtc | at a corner: dtc loaded by bbpd and pfd at code 0, each bit alone, code 255 and eight mixed codes for the range, then the sampler's trim and decision; on a mismatch sample: all 256 codes in turn for the INL, converter only (`doc/dtc-linearity.md`) | dtc_range, dtc_inl_mismatch |
| dtc_sweep | the same converter over all 256 codes in turn, the reference for the dtc bench's INL (`make dtc-sweep`) | none |
| bias | bias from enable | bias_start |
| divider | div2, cml2cmos and the MMD at the bank ends | divider_range, converter_duty |
| lockdet | the lock detector window, both ways | lockdet_window_low, lockdet_window_high |
| model | block fits at the corner, then the model (`benches/loop.py --model`) | jitter, frac_spur, dtc_gain_error, bw_low, bw_high, peaking, lock_time, sweep rows |
| loop | the fits that its runs use, then the settling and transistor runs and the step comparison | lock_typical, lock, power, step_agreement |
| logic | cocotb bench of `meitune_ctrl` around the model's plant | logic_tests, logic_failures |
| lms | the gain loop's own cases | lms_cases, lms_cases_run |
| flow | `flow/flow.py`: the OpenROAD flow of `meitune_ctrl` and its checks, as `make flow` on one thread | flow_setup, flow_hold, flow_drc, flow_lvs, flow_antenna, logic_power |

Each run of the pump bench makes only the parts that the rows reading it need, and prints what it left
out. The parts are the oscillator gain, a sweep of the pump currents and the sense threshold over the trim
codes, the start from enable, the servo that finds the feedback offset of zero net charge (the balance),
the tune ripple there, the charge slope around it and the sampler's decision points.

| run | parts |
|---|---|
| pump bench at a corner | oscillator gain, current sweep, enable, balance, ripple, charge slope |
| pump bench at a mismatch seed | oscillator gain, balance, ripple, sampler |
| trim bench | balance, sampler |

The model and loop benches fit afresh at every corner and read no parameter file. The files in
`model/params/` are written by `make fit` for `make model` and `make tempsweep`, and say so in their first
line. The logic bench uses `tests/cases/plant_tt.toml`, a parameter set with round figures near tt.

## Loop bench

The whole loop on transistors runs too slowly to settle within the 30 minutes allowed a corner, so the loop
bench makes two runs at each corner after its fit, both in `benches/loop.py`. Before them, the same tank run as
below, at the band and tune voltage where the fitted curve gives the loop's frequency, scales that band's
curve through the tank's own frequency (`fit_lock_gap_pct` is the fitted curve's gap there), so that the
settling run, the model and the transistor run share one frequency at lock. The fit is the model bench's,
less what the runs do not use: the oscillator, pump and sense cell are fitted at the corner's own
temperature only, the tune input is read without the oscillator's noise runs, and the model's figures are
left to the model bench.

1. A settling run (`benches/loop_settle.spice`) in which the oscillator and dividers are behavioural and
   every other block is on transistors, with the logic in d_cosim. The oscillator integrates its cycle count
   on a node from the fitted tuning curve of the filtered tune voltage, and the divider edge rises where the
   count reaches the sum of the moduli that the logic has loaded, so no output-rate edge reaches the solver.
   It starts at FRAC 0x9000 from the band that the search would choose, the tune voltage of the fitted
   curve, the DTC_GAIN reset value and a first reference edge 300 ps ahead of the feedback edge. Once lock
   has held, it takes a 200 ps reference phase step with LMS frozen, and the model runs from the same state
   with the same step. The logic in the run decides when: 64 edges in a row inside the lock detector's
   window and a mean error over one period of the fractional pattern (8 cycles at 0x9000) that has stayed
   within 8 ps for 32 cycles, or cycle 200 at the latest. It freezes LMS three cycles ahead of the step and
   ends the run 60 cycles after it. In runs with 150 cycles after the step, the gap to the model peaked
   within 20 cycles at tt and ss and within 60 at ff.
2. A transistor run (`benches/loop_tran.spice`) of the whole analog top, started in lock from the settled
   filter state. The MMD's clocked nodes leave the whole top without a single operating point, so the bench
   first takes it with the MMD held at rest (`benches/loop_rest_mmd.spice`) and starts the run from those
   node voltages with uic, the real MMD coming up from zero. The oscillator, div2 and buffer start instead
   from a 400 ns run of those blocks alone at the same band and tune voltage (`benches/loop_tank.spice`),
   taken where the coil current passes zero, because the tank takes some 100 ns to start and the bank's
   switch nodes some 150 ns more to settle. The run then waits 60 ns for the logic's reset and the dividers, runs ten
   reference cycles at the fit's 8 ps step, takes the same step at the second cycle and is compared with
   the model cycle by cycle. It also reads its own clk frequency ahead of the first reference edge against
   the fitted curve (`tran_free_gap_pct`).

In both runs the logic's outputs take the delays of the routed logic at the corner, from `flow/delays.toml`
(p after div_out, and d, byp and o after fb), and the settling run's MMD reads p when the transistor MMD
loads it. `doc/modulus-timing.md` gives the figures, and the bench stops with an error when the table is
missing or unreadable.

`locked` needs both runs: in the settling run 64 consecutive cycles inside the lock detector's window with
the output count right, held to the end, and a mean phase error over the fractional pattern that stays
within a 20 ps band for 32 cycles up to the step; in the transistor run the right output count in every divider cycle and a correction of the right
sign. `step_mismatch_pct` is the worse of the two comparisons, each printed beside it. Each run is compared
with the model cycle by cycle, the model started from that run's own step cycle with its whole filter
state, read as a mean over five tank cycles because the varactor gates ripple by some 30 mV
(`doc/failures/loop-gate-ripple.md`). The 8-cycle sawtooth of a gain preset off the corner's converter then
cancels, and so does the slow tail through the filter zero that is still decaying when the settling run
steps (`doc/failures/loop-step-baseline.md`, `doc/failures/loop-step-early.md`). Every run of the loop bench is at the corner's supply. `power_mw` comes from
the transistor run alone, averaged over whole reference cycles, and the bench stops with an error when the
transistor deck holds any behavioural element. Figures from the settling run start with `settle_`, from the
transistor run with `tran_`.

## Analog top

`cells/meitune.spice` connects every cell. Its pins are:

| pin | direction | use |
|---|---|---|
| ref | in | 100 MHz reference |
| clk_out | out | 1.17 to 1.23 GHz output, for up to 100 fF |
| fb, q | out | DTC output (the logic's second clock) and sampler output, to the logic |
| div_out | out | MMD output, buffered, the clock of the logic's modulus register |
| lock | out | lock detector, high outside the window |
| hi | out | sense comparator, high when the replica I R at code s is above its target |
| vtune | analog | tune line, for test |
| ib_buf | out | spare 20 uA bias current |
| en_bias, en_vco, fast, en_cp, preset | in | sequencer controls (en_bias also enables the sense cell) |
| b0 to b4 | in | band, from search or override |
| t0 to t3 | in | pump trim, I = Inom (5 + code) / 10 |
| s0 to s3 | in | sense cell code |
| p0 to p2 | in | MMD modulus, N = 8 + 4 p2 + 2 p1 + p0 |
| d0 to d7, byp | in | DTC code and bypass |
| o0 to o4 | in | sampler reference delay trim, mid code 16 |
| vdd, vss | supply | 1.8 V |

## Folders

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the SystemVerilog logic, top `meitune_ctrl` |
| `benches/` | ngspice decks and the scripts that run and measure them |
| `model/` | the Python model, and the parameter files that `make fit` writes |
| `tb/` | cocotb tests of the logic |
| `layout/` | the Magic script of the drawn oscillator core, the script that joins its extracted fingers, the check of their diffusion against the GDS, and its picture script |
| `signoff/` | `meitune.toml` for the loop, `vco.toml` for the drawn core, the locked limits and `pending` |
| `doc/` | design review, crossings, notes of design failures, plots, the datasheet and its generator |
| `tests/` | tests of the measurement code and the model, inputs the project writes (`cases/`), deliberate test bugs (`faults/`) |
