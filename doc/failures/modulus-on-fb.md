# Modulus bits launched from fb

The logic registered p[2:0] on fb, the converter's output. The MMD loads p on m1 4.31 ns after div at tt,
4.37 ns at ss and 4.27 ns at ff, the converter takes up to 2.68 ns at ss, and the routed logic put p on its
pin 2.81 ns after fb at the slow corner. At ss a cycle whose code was above about 61 therefore loaded p a
cycle late, and those are the cycles that carry: 0x9000 ran at N 12.000, -1.03 % (finding 67 of the plan,
calculation from the divider and converter runs and the routed timing). The loop bench did not show it,
because its co-simulation gave the logic 300 ps and its behavioural MMD read p at a fixed 4.1 ns.

Cause: p was launched from the edge that the converter delays, so the converter's delay stood in its path.

Fix: p is registered on div_out, the MMD's output through two kit inverters (`cells/meitune.spice`), with
the next state that the fb register took. The co-simulation gives p and d, byp and o the routed delays of
the corner (`flow/delays.toml`) and its behavioural MMD reads p at the transistor MMD's load time, so a
late p fails there. `tests/test_loop_bench.py` runs the settling top at ss with p on div (no late read,
N 12.125) and with the deliberate bug `tests/faults/p_on_fb.patch` (8 late reads, N 12.000). Figures in
`doc/modulus-timing.md`.
