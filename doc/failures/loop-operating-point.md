# Loop: no operating point for the whole top at ss and ff

The transistor run of the loop bench never reached its transient. At ss (1.71 V, 125 C) and at ff, dynamic
gmin stepping, true gmin stepping and source stepping all failed, and ngspice went on in its slow
transient operating point until the run's bound (loop bench, transistor run, ss and ff, with the cells of
this round). The fit run of the first loop bench stopped in the same way at ff. At tt the operating point
converged.

Each group of blocks converges alone at ss: the oscillator, divide by two and buffer, the MMD, and the
converter with the sampler, PFD, pump, filter, lock detector and sense cell. The whole top converges too
when its logic pins are held by plain sources. With the logic attached through its bridges, two runs whose
only difference was a shunt of 1e9 or 1e12 ohm on every node came to rest in different logic states of
the MMD, the converter and the lock detector (div, fb and the converter's internal hold nodes at opposite
rails). The loop at rest therefore has more than one operating point, because its dividers and flops hold
their states on clocked nodes, and Newton moves between them without settling.

The bench fixes it, since the circuits are not at fault. The transistor and settling decks set
`rshunt=1e12`, which gives every node a path of 1e12 ohm to ground. The operating point then converges at
ss in true gmin stepping, and the shunt draws under 2 pA from any node, against the pump's 1 nA leakage.
