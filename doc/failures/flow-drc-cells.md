# Flow: a kit cell that fails the kit's DRC deck

Magic's full DRC found one violation (licon.8a, poly overlap of a poly contact) in the GDS of the
second routed run (`flow/flow.py --threads 2`, magic drc step). It lay inside an instance of
`sky130_fd_sc_hd__a2111oi_0` at (248.1, 47.4) um, with no routing over it. The kit lists this cell and
some 50 others in `libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells` as cells that fail its own
deck, and the flow's platform did not exclude them.

`flow/config.mk` now adds that list to DONT_USE_CELLS, so synthesis and the resizer never place them.
