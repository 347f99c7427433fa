# DTC bench took 20 minutes a run

Each ngspice run of the bench simulated its transient twice. The decks held a `.tran` card and a
`run` command in the control block, and ngspice in batch mode ran the card again after the block
ended. A 16-code sweep took 23 s with the repeat and 15 s with a `quit` at the end of the block (hand
run, tt, schematic). The sampler check also spent 355 ns and 500 ns of simulated time at a 10 ps step,
mostly on a coarse lead sweep 500 ps wide in 10 ps steps and on 25 fine leads.

The bench now runs one deck, `benches/dtc.spice`, from `benches/dtc.py` through `benches/spice.py`.
The deck runs its transient from the control block and quits. The sampler runs use a 4 ns period, a
coarse sweep 140 ps wide in 5 ps steps and 15 fine leads. A whole run at tt then took 5 minutes 52
seconds with 8 cores busy, 4 minutes of it in the 256-code sweep at its 20 ps step (signoff sim dtc, tt,
schematic). The step can't grow without losing accuracy (dtc-bench-bypass.md).

On a busier machine the sweep later took 10.2 of the 14.6 minutes of a run at tt, and sign-off runs
the bench eight times (three corners and five mismatch seeds). The bench now measures 18 codes and
builds the INL from the bit steps (`doc/dtc-linearity.md`), and a run on a mismatch sample leaves the
sampler runs out. A run at tt took 5.75 minutes and a run on a seed about 1.7 minutes, with the machine
busy (signoff sim dtc, tt, five seeds, schematic). The full sweep is still run by hand with
`make dtc-sweep`.
