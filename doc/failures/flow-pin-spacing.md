# Flow: router stuck on met3 spacing at the right-hand pins

The third run of the flow (`flow/flow.py --threads 2`, with the arithmetic kept as hierarchy) left 8
met3 spacing violations after 25 rounds of the detailed router, all between a read_data pin on the
right edge of the die and VDD (for example read_data[27] at (299.3, 136.2) um). The pins are 1.4 um
met3 stubs from the die edge, and with a core margin of 1 um a met4 stripe at the core's right edge
put the met3 pads of its via stacks within spacing of them. The router cannot move a pin or the grid,
so the markers stayed.

`flow/config.mk` now sets CORE_MARGIN to 4 um, which keeps every stripe and its via stacks at least
2.6 um from the end of a pin.
