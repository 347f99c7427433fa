# Fit: impulse-sensitivity kicks before the tank had started

In a model bench run at ss on a trial netlist of the extracted core, the fit gave an impulse sensitivity of
67.1 rad/pC at most and +3.55 rad/pC on average, where tt gave 0.68 and -0.03, and the jitter estimate at
ss came out at 9.1 ps. The kick run's tank swing was 0.000 V up to 30 ns and reached its 1.6 V only near
40 ns, so the first of its 20 kicks, which began at 30 ns, fell while the tank was still starting from its
nudge.

Fix, in the fit: the kicks begin at 80 ns, and the fit stops with an error when the swing ahead of the
first kick and after the last differ by more than 2 %. The model bench at ss on the schematic then gave an
impulse sensitivity of 0.73 rad/pC at most and a jitter of 2.60 ps (clean-clone CI run of 516cbd4). No
unit test plants an early kick; `tests/test_fit.py` covers the swing check itself.
