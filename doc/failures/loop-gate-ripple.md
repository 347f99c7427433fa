# Loop: the model's start state read the varactor gates' ripple

The transistor run is compared with the model's step response from the loop's state at the step cycle:
vtune, the C1 node and the varactor gates (vtf), read 1 ns before the reference edge. Started from the
tank run's settled state (loop-tran-tank-state.md), that comparison read 49.4 % at ss and 52.9 % at tt, where the
model's error after the step moved 9 ps in the first cycle and the run's 36 ps (hand run of the loop bench's transistor
run at ss, from the settling run of the clean-clone run of a10accb, schematic).

The cause is the gate node's ripple. vtf sits behind 1 kOhm on the tune line, and the varactors' channels
swing by about 0.8 V peak to peak at the tank's frequency, so vtf carries some 30 mV of ripple at twice that frequency
(ss, band 7: 0.787 to 0.843 V over one ripple period at 79 ns). A single point of it read the gates up to
30 mV off their mean, some 6 MHz at 214 MHz/V, or 0.5 % of the output, and the model's first cycles moved
by that much. The earlier runs read the same ripple, so their gaps carried a random share of it too.

Fix: each node of the state is the mean over five tank cycles that end 1 ns before the edge (the same
window the correction check uses). On the same waves the gap fell to 10.6 % at ss and 18.9 % at tt (the same hand runs); at ff
it read 87 %, where the tank alone runs 0.27 % above the fitted curve (loop-tank-settle.md).
