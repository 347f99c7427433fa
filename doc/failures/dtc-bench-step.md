# DTC bench step size

The full sweep took 9.5 minutes with a 20 ps maximum step. A 50 ps step halved that but added a
periodic error of up to 2.5 ps as the output edge moved across the time grid, and 25 to 30 ps still
moved single codes by 0.3 to 3 ps (hand runs `exp.py`, codes 112 to 143, tt, schematic). Forcing fine
steps with breakpoints around each edge cost more steps than it saved.

The 20 ps maximum step is kept and `bypass=1` is set, which gave the same delays within 0.02 ps at 40 %
less time. The edges are 9 ns apart, the shortest MMD cycle, which also shortens the run.
