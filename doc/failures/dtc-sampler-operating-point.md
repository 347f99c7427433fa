# Bench operating point failed at ss

With the sense-amplifier sampler, the dtc bench stopped at ss with "found 5 input edges, expected 4"
(signoff sim dtc, ss, schematic). Dynamic gmin stepping failed, and true gmin stepping ended on a point
where every node sat near mid-rail, the bench inverters included, so the input crossed vdd/2 at the
start of the run. The deck converged with the previous sampler or without the NOR latch. A `.nodeset`
on q did not help, and small changes to the latch moved the failure between the code deck and the
sampler deck without removing it (hand runs of both decks under the sign-off `.spiceinit`, ss,
schematic).

The bench now skips the operating point (`uic`) and ramps its supplies from zero in 1 ns, so every
latch powers up into a valid state well before the first edge at 5 ns. The probe delays at ss matched
the earlier run within 0.5 ps (same hand runs, schematic). Other decks that contain the sampler may
need the same start.
