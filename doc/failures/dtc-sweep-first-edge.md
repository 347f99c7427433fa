# DTC sweep measured code 0 on the first edge

The code sweep measured code 0 in its first cycle, on the first edge after power-up, where the hold timer
and the launch latch have not yet settled (fit-dtc-first-edge.md). The probe run had always skipped that
edge. Hand runs that repeated codes in every order (a scratch bench calling `code_run` of
`benches/dtc.py` through `signoff sim`, schematic) read code 0 at 833.82 ps on the first edge and 833.97
to 833.99 ps on every later one at tt, and 1120.91 ps against 1121.18 to 1121.22 ps at ss. The sweep's
code-0 delay was 0.16 ps short at tt, so its range read 0.16 ps long. Its INL moved by 0.001 ps, because
the worst codes are at the top end.

The sweep now starts with one cycle at code 0 that is not measured, and the dtc bench measures each code
in the second of two cycles at that code.
