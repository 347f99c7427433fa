# DTC bench results moved with device bypass

The dtc bench ran with `bypass=1`, which lets ngspice skip a device evaluation when its terminal
voltages barely change. Against a run with a 5 ps step and no bypass, a 17-code sweep with bypass and
the usual 20 ps step tilted the delays by -1.7 to +1.7 ps from code 0 to code 255, and the same sweep
with a 2 ps step gave a code-255 delay 260 ps too long and an INL of 98 ps (hand runs `sw2.py`, tt,
schematic). With bypass off the 20 ps step stayed within 0.4 ps of the reference at every code, while
a 40 ps step moved the delays by 6.5 ps and a 200 ps step under truncation control alone scattered
them by 3 ps (same hand runs).

The sampler results moved as well. Without bypass the previous sampler decided at -74 ps of lead at
tt instead of near zero, and q moved twice in a cycle there too (hand run `tr3.py`, tt, schematic).
Part of the 3.5 ps INL reported at ss also came from bypass: the same 17 codes gave 1.5 ps at ss and
125 C without it (hand run `sw.py`, schematic).

The bench deck now leaves bypass off and keeps the 20 ps step for the code sweep and 10 ps for the
sampler runs. Every figure of the dtc bench before this change should be taken as approximate.
