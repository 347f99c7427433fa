# Modulus timing

The MMD loads its modulus bits p[2:0] into its own register on m1, five clk periods after its output div
and a few gate delays more, and the loaded value sets the length of the cycle that div has just started.
The logic registers p on div_out, a buffered copy of div (two kit inverters in `cells/meitune.spice`, the
first at minimum size so that the DTC input is hardly loaded). p must therefore reach the MMD within the
time from div to m1, less the buffer and the routed logic.

## Figures

| corner | div to m1 (ns) | routed p after div (ns) | routed d, byp, o after fb (ns) | Liberty |
|---|---|---|---|---|
| tt | 4.3945 | 0.875 | 1.397 | typical (tt, 1.80 V, 25 C) |
| ss | 4.4550 | 1.755 | 2.588 | slow (ss, 1.60 V, 100 C) |
| ff | 4.3568 | 0.558 | 0.934 | fast (ff, 1.95 V, -40 C) |

div to m1 is the latest of eight cycles at a 1.2 GHz clk, on the schematic (divider bench,
`div_to_m1_max_ns`, run with `signoff sim signoff/meitune.toml divider --corner CORNER`). The routed
delays come from `flow/delays.toml`, which `python3 flow/flow.py --write-delays` writes from the routed
netlist and its parasitics. The copy here is that of the routed run that meets setup and hold at both
corners on one thread, as the flow bench runs it (try 4d in `doc/failures/flow-fb-pipeline.md`). The slow Liberty is at 1.60 V and 100 C, which is slower than ss at 1.71 V and 125 C, so the
ss runs take the logic's delays with some margin.

At FRAC 0x9000 (clk 1.2125 GHz) the MMD loads p 4.35 ns after div at tt, 4.41 ns at ss and 4.31 ns at ff,
so the routed p leaves 3.48, 2.66 and 3.75 ns, less the buffer's delay.

## In the loop bench

`benches/loop.py` reads the corner's row of `flow/delays.toml` (tt from typical, ss from slow, ff from
fast) and stops with an error when the file, the row or a delay is missing or unreadable. The Verilog tops
delay p, d, byp and o by transport delays, so no edge is swallowed.

| run | p | d, byp and o |
|---|---|---|
| settling (`settle_cosim.sv`) | whole routed delay after div_out, in the Verilog, since p never leaves it | routed delay less the 300 ps bridge |
| transistor (`loop_cosim.sv`) | routed delay less the 300 ps bridge | routed delay less the 300 ps bridge |

The bridge keeps its 300 ps because the reference's start phase and LEAD_PS are set around it. A routed
delay below 300 ps is taken as 300 ps, and the bench prints how late that leaves the output. The bridge's
ramp and the two drivers behind it add about 120 ps (tt) to every bridged output, which is left in, so the
transistor run's p and codes arrive slightly later than routed.

The settling run's behavioural MMD reads p five periods of the loop's own clk after div, plus the gate
delay of the table above (div to m1 less five periods of 1.2 GHz: 228 ps at tt, 288 ps at ss and 190 ps at
ff). A p that changes after that read and before the next div edge counts in `settle_late_reads`. A late
p with an unchanged value sets the same modulus and is not counted.

The loop bench in the sign-off run of `.ci/run` on a clean clone of 293b784 (schematic blocks around the
extracted oscillator core, FRAC 0x9000, the delays of the table above) gave the following.

| figure | tt | ss | ff |
|---|---|---|---|
| settle_late_reads | 0 | 0 | 0 |
| tran_count_errors | 0 | 0 | 0 |
| locked | 1 | 1 | 1 |
| settle_step_mismatch_pct | 5.508 | 12.07 | 3.058 |
| tran_step_mismatch_pct | 7.201 | 13.83 | 1.446 |
| power_mw | 8.971 | 7.801 | 10.31 |

A hand run at ss (`make loop CORNER=ss`) with the table of the first routed run, whose p (2.298 ns) and
codes (2.625 ns) came later than the table's now, also locked with no late read (step_mismatch_pct 13.75).
