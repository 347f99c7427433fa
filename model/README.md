# meitune time-domain model

The model runs the synthesizer edge by edge in Python. Between two edges the pump current is constant, so
the filter (R in series with C1, C2 across, and the tune-line resistor with the varactor gates behind it) is
advanced exactly as three independent modes of one linear system. The output phase is integrated from the
fitted tuning curve of the band at the present temperature, and the MMD edge is found where the phase reaches
the next multiple of the modulus. The converter delay comes from its per-code table, and the sampler decides
against its trimmed reference with its fitted offset. The control logic is a Python mirror of `meitune_ctrl`
with the register timing of the RTL. Every parameter comes from one parameter file, which `make fit` writes
from block simulations of one corner.

Noise enters the time-domain runs as seeded sequences: white jitter on the reference and feedback edges, a
random walk of the oscillator phase from its 1/f^2 part, a random charge each cycle from the pump, and a
random decision offset in the sampler. The jitter figure does not come from these runs. It is the sum of each
source's spectrum times its transfer function, and it is an estimate because the spectra are estimates.

## Noise sources

`model.spectra.jitter_sources` gives each source below as a time-jitter density at clk_out with the loop
closed, where H is the closed-loop transfer from the reference. `jitter_ps`, the printed shares and
`phase_noise_CORNER.png` list them under these names.

| source | spectrum from the parameter file | transfer |
|---|---|---|
| oscillator | free-running phase noise of the core (`oscillator_dbc_hz`), with the tune line's own noise through the tune gain | 1 - H |
| channel common mode | K^2 S(f) / (2 f^2), from the common-mode density S of the varactor channels (`channel_v2_hz`) and its gain K to the output frequency (`channel_gain_hz_v`) | 1 - H |
| reference | flat floor (`reference_dbc_hz`) | H |
| pump | white current while a source is on (`pump_a2_hz`, `pump_on_s`) | H |
| dtc, dividers | white jitter an edge (`dtc_s`, `dividers_s`) | H |
| filter resistors | thermal noise of the filter and tune-line resistors | the tune gain, suppressed by the loop |

The channel common mode is the mean of chanp and chann, the varactor channel nodes behind the coupling
capacitors, which XR3 and XR4 bias from chanbias. The fit measures its density by `.noise` at the cycle's
bias points with the tune line held, because the tune line's own noise reaches the channels through the
varactor gates and is already in the oscillator's spectrum. The deck first checks that the noise analysis
counts the thermal noise of XR3 and XR4, and puts it back where it does not, as for res_xhigh_po
(`doc/failures/fit-channel-noiseless.md`). K comes from a charge step on both channel nodes in the impulse
sensitivity run, with the tune line held through 100 Ohm. It is read 4 to 8 ns after the step against the
windows before it and after its return, so a steady drift of the tank cancels. The supply gain
(`supply_gain_hz_v`) comes from a 20 mV step of vdd in the same run. Since it is read within nanoseconds,
it holds at offsets above the poles of the tail and channel bias filters. It is stored and printed, but
the model takes no supply noise.

The random walk of the time-domain runs takes the channel common mode at 1 MHz together with the core,
since both are noise of the free-running oscillator. A file whose `[noise]` lacks `channel_offsets_hz`,
`channel_v2_hz` or `channel_gain_hz_v` still runs without noise (the spur runs), but the jitter and every
run with noise stop with an error.

## Running it

You run the model from the top of the tree. Each command prints its progress as it goes.

| command | what it does |
|---|---|
| `make model FRAC=0x5A3C MODE=frac CORNER=tt` | cold start at one word, lock transient plot under `build/model/`, lock time, jitter, bandwidth, peaking and the worst fractional spur |
| `make model MODE=int` | the same in integer mode (N = 12, converter bypassed) |
| `make tempsweep CORNER=tt` | band search at each temperature end, then a sweep to the other end, at 0x5A3D and 0xA5C3 |
| `python3 -m model loop FILE` | small-signal bandwidth, peaking and phase margin at every temperature and word |
| `python3 -m model figures --params FILE` | every figure of the model bench, as `name = value` lines |
| `python3 -m model plots --params FILE` | `lock_model_CORNER.png`, `phase_noise_CORNER.png`, `tuning_CORNER.png` and `spur_CORNER.png` (0x8148 and 0x8042 after LMS, as the bench runs them) in `doc/plots/` |
| `python3 -m model corners FILE...` | `doc/plots/bandwidth_corners.png` and its table `bandwidth_corners.csv`: least and greatest bandwidth and largest peaking from -40 to 125 C in 15 C steps, one curve a parameter file |

`make model` and `make tempsweep` read `model/params/$(CORNER).toml`. The tests use
`tests/cases/plant_tt.toml`, a hand-written set of round figures near tt.

## Figures of the model bench

`model.bench.figures(params)` returns the figures below. Each time-domain case starts from power-down with
the DTC_GAIN reset value of `rtl/dtc_gain_reset.svh`. A figure whose runs cannot finish is left out, so its
row fails.

| figure | how it is made |
|---|---|
| frac_spur_dbc | worst tone of the output phase after LMS has settled, over whole residue periods, at the four jitter words and 0x8148, and at 0x8042 from a gain 10 % high; these runs leave random noise out, so that the noise floor in a bin is not read as a tone |
| dtc_gain_error_pct | G after LMS against the G that a line fitted to the converter delay at the codes in use asks for, worst of the same runs |
| lock_time_us | enable to lock detect, worst of every cold start (the spur words, 0x8000, integer mode and both temperature ends) |
| sweep_locked, sweep_vtune_min_v, sweep_vtune_max_v | search and lock at one temperature end, then 165 C in 1 ms to the other end and four tracker periods of hold, both ways, at 0x5A3D and 0xA5C3 |
| bw_min_mhz, bw_max_mhz, peaking_max_db | sampled small-signal loop at every band the search can pick for 1.17 to 1.23 GHz, at both temperature ends and the corner's own, at the lock voltage, with the pump trims that the search and the tracker can leave, at the far end of each sweep, and at the states the runs ended in |
| jitter_ps | 10 kHz to 50 MHz, worst of the four jitter words, at the state each run locked in |

The sweep is far faster than a die heats. A faster sweep gives the pump trim tracker fewer periods to follow
the sense threshold and gives the loop more drift to follow, so a slower sweep can only do better.

## Small-signal loop

The loop gain is taken exactly as a sampled loop: each cycle's pump charge is an impulse at the reference
edge and the output is seen at the reference edges. At a bandwidth near 2 MHz this is within 1 % of the
continuous L(s), and it costs far less phase than a half-period delay would. The edge model agrees with it
within 0.1 % in magnitude when the reference edges are modulated (`tests/test_model_plant.py`).

## Step response

`model.step.response(params, state, step_s, cycles)` starts the plant in lock with LMS frozen, delays every
reference edge by `step_s` and returns the phase error (fb less ref) of each cycle from the first delayed
edge on. The state holds the keys below.

| key | meaning |
|---|---|
| band, vtune_v, icp_trim, frac | band, tune voltage, pump trim and FRAC word |
| residue | accumulator residue of the first feedback edge, the one paired with the first reference edge |
| gain | G word (the DTC_GAIN reset value when absent or None) |
| sampler_trim | sampler trim code (16 when absent) |
| filter_v | pump node, C1 and varactor gate voltages (all at vtune_v when absent) |
| temp_c, error_s, int_mode | temperature, phase error of the first edge before the step, integer mode |

## Logic mirror

`model.logic.Logic` follows `meitune_ctrl` register by register. `tests/test_model_mirror.py` records the
mirror closed around the plant and replays its inputs into the RTL on Icarus, comparing every output after
every edge. The scenarios cover a cold start with a 165 C temperature step after lock, a FRAC write,
power-down, integer mode with a trim override, band override, a lol clear, and a search that ends at band 0.
When you change the RTL, change the mirror with it and run that test.

## What is not modelled

- The sense comparator is taken as settled at every edge, because the parameter file has no figure for its
  settling. The wait of the pump trim before it samples hi (SenseSettleCycles in `meitune_ctrl`) must cover
  it, and the sense cell may take up to 1 us.
- The preset holds every filter node at exactly vdd/2, and `fast` has no effect beyond the fitted start time.
- The bypassed converter has the delay of code 0.
- The filter resistor has one value, so its temperature drift must come in through the pump currents.
- Outside the fitted tune window the tuning curve continues straight. The pump stops driving at either rail.
