# Sampler latch broke the operating point at ss

With the sense-amplifier sampler, the dtc bench stopped at ss with "found 5 input edges, expected 4"
(signoff sim dtc, ss, schematic). Dynamic gmin stepping failed and true gmin stepping ended on a point
where every node sat near mid-rail, the bench inverters included, so the input crossed vdd/2 at the
start of the run. The same deck with the previous sampler, or without the NOR latch, converged. A
`.nodeset` on q did not help.

A long, off NMOS from qb to vss was added. It leaks a few pA and never fights the latch, but the
operating point then converges with q high at ss (hand run of the probe deck under the sign-off
`.spiceinit`, schematic).
