# Loop: no operating point for the whole top at ss and ff

The transistor run of the loop bench never reached its transient. At ss (1.71 V, 125 C) and at ff, dynamic
gmin stepping, true gmin stepping and source stepping all failed, and ngspice went on in its slow
transient operating point until the run's bound (loop bench, transistor run, ss and ff, cells of this
round). The fit run of the first loop bench stopped in the same way at ff. At tt the operating point
converged.

Each group of blocks converges alone at ss: the oscillator, divide by two and buffer, the MMD, and the
converter with the sampler, PFD, pump, filter, lock detector and sense cell. The whole top converges too
when its logic pins are held by plain sources. With the logic attached through its bridges, two runs whose
only difference was a shunt of 1e9 or 1e12 ohm on every node came to rest in different logic states of
the MMD, the converter and the lock detector (div, fb and the converter's internal hold nodes at opposite
rails). The loop at rest therefore has more than one operating point, because its dividers and flops hold
their states on clocked nodes, and Newton moves between them without settling.

The transistor deck now sets `rshunt=1e9`, a path of 1e9 ohm from every node to ground. At ss the
operating point then converges in dynamic gmin stepping. The shunt draws about 1 nA from vtune, which is
as much as the pump's leakage and moves the lock point by under 1 ps. A 1e12 ohm shunt was enough with the
cells of early in this round and no longer is.

At ff the operating point still fails with either shunt. ngspice's transient operating point (`optran` with
a 50 ps step over 30 ns) finds a first solution and then stops with a time step too small on the second,
with and without the tank's initial kick (loop bench, transistor deck at ff, hand runs). This is open.
