# Flow: ripple adders from the kit's full-adder cells

The first routed run (`flow/flow.py --threads 2` with the platform's ADDER_MAP_FILE) mapped every adder
onto the kit's `fa` and `ha` cells in ripple chains. At the slow corner (ss, 100 C, 1.60 V) each full
adder took 0.8 to 1.2 ns, and the lock detector's count of the last 16 windows reached the sequencer
state 1.45 ns after the reference period (`control.state[2]`, timing step).

The flow now leaves the adders to ABC (`ADDER_MAP_FILE :=` in `flow/config.mk`, as the flow's own gcd
example does), and in the next run the reference domain's registers met the period at both corners.

Parallel-prefix adders and Booth multipliers kept as hierarchy (SYNTH_WRAPPED_OPERATORS with
OPENROAD_HIERARCHICAL) were tried in a later run. The worst setup slack moved only from -10.30 to
-9.71 ns, since the longest fb path chains three adders, and Netgen then failed the top cell's pin
matching while the workload left 18 % of the pins without activity, because the simulated netlist
names the kept instances apart from the database. The flat netlist stays.
