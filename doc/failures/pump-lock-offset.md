# Static lock offset from switch crossover

With symmetric PFD drivers (up, upb, dn and dnb crossing near vdd/2) the pump balanced its charge only
with fb 47 ps behind ref. The locked run of the pump bench (schematic, tt, 1.8 V, 27 C, band 15, trim 5)
gave -2.5 fC a cycle at zero offset. The loop expects the balance within a few ps of the sampler
decision, and the sampler offset trim spans only +-20 ps.

The cause is the crossover of the steering switches. PMOS switches conduct only below about 0.4 V at the
gate and NMOS switches only above about 1.4 V, so edges that cross at vdd/2 leave both switches of a
branch open for a moment. The source current then charges the cascode node, and that charge later flows
into dump rather than out. The cascode node of the up branch rose by 45 mV after each pulse.

The PFD drivers were skewed so that up and upb cross near vss (1 um pull-up against a 2 um pull-down) and
dn and dnb near vdd (4 um pull-up against a 0.42 um pull-down). The same run then gave -1.1 fC at zero
offset and a balance at 22 ps. A stronger up driver with the same skew made it worse (29 ps), and tying
the body of the PMOS switches to their source did not help (27 ps). The offset is still above the sampler
trim range and is an open point.
