# Flow: delay cells as port buffers

In the first routed run (the stock flow's `make finish` on `flow/config.mk`, timed on its final
database with the project's SDC) every port buffer was a `sky130_fd_sc_hd__clkdlybuf4s15_1`, a delay cell. It added 0.43 ns on the path
from q to its capture flop and 0.52 ns on the sampler trim outputs at the slow corner, and q missed its
capture on the falling fb edge by 0.04 ns. The platform sets MATCH_CELL_FOOTPRINT, so the resizer could
only swap the delay cell for another cell of the same footprint and never replaced it.

The flow now passes `-buffer_cell sky130_fd_sc_hd__buf_4` to buffer_ports (BUFFER_PORTS_ARGS in
`flow/config.mk`). In the next run (`flow/flow.py --threads 2`) q met its capture with 0.19 ns to spare at the slow corner, and the
sampler trim outputs gained 0.23 ns.
