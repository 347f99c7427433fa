# Flow: ripple adders from the kit's full-adder cells

The first routed run (the stock flow's `make finish` with the platform's ADDER_MAP_FILE) mapped every
adder onto the kit's `fa` and `ha` cells in ripple chains. At the slow corner (ss, 100 C, 1.60 V) each
full adder took 0.8 to 1.2 ns, and the lock detector's count over its last 16 cycles reached the
sequencer state 1.45 ns after the reference period (`control.state[2]`, timing on the final database).

The flow now leaves the adders to ABC (`ADDER_MAP_FILE :=` in `flow/config.mk`, as the flow's own gcd
example does). In the run now kept, the sequencer's registers meet the reference period with 0.77 ns
to spare at the slow corner.

Parallel-prefix adders and Booth multipliers kept as hierarchy (SYNTH_WRAPPED_OPERATORS with
OPENROAD_HIERARCHICAL) were tried in a later run. Its worst setup slack was -9.71 ns against -11.06 ns
for the flat netlist under the same SDC, since the longest fb path chains three adders. Netgen then
failed the top cell's pin matching, and the workload left 18 % of the pins without activity, because
the simulated netlist names the kept instances apart from the database. The flat netlist stays.
