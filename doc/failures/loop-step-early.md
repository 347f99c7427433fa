# Loop: an early step read the filter's slow tail as a model gap

The settling run once took its 200 ps step at a fixed cycle 200, some 2.05 us after the reference started,
and compared the run less its mean error over the 64 cycles before the step with the model less the mean
of its own run without the step. Once the step came as soon as lock had held (cycle 123 at tt, 1.28 us),
that comparison read 9.5 % at tt where it had read 5.5 %. The gap stayed near 8 % to the end of the
window, with no peak after the step (loop bench at tt, schematic).

The cause is the loop's slow tail through the filter zero, R C1 = 0.91 us at tt. At 1.28 us the phase
error still decays from some -17 ps, so a mean taken before the step is not the level the run returns
to, and the model's mean without the step does not follow the run's tail either. The 64-cycle mean
moves only about 5 ps over 40 cycles there, so no settling test on that mean can wait out the tail
without giving back the run time.

Fix: the model starts from the whole filter state of the step cycle (vtune, C1 and the varactor gates),
so it carries the same tail. The settling run is now compared with the model's stepped response cycle
by cycle, as the transistor run already was (loop-step-baseline.md). The same run then gives 6.2 %, its
largest gap 17 cycles after the step.

Later, the step test itself: the logic waited for the 64-cycle mean error to hold within 8 ps for 40
cycles, and the judge for it to hold within 10 ps for 32. A 64-cycle mean holds only once the start's
large errors have left its window, so the step came some 57 cycles after lock detect (cycles 117 to 123
at tt, ss and ff), although the comparison cycle by cycle no longer needs a level mean. Both tests now take
the mean over 8 cycles, the period of the fractional pattern at FRAC 0x9000, which still takes out the
sawtooth of a gain preset off the converter, and hold it 32 cycles. The steps then came at cycles 70 to
73 (0.76 to 0.78 us), the settling run took 10.4 to 10.7 minutes in place of 17 to 19, and its gap read
6.4 % at tt and 10.7 % at ss against 6.2 % and 10.6 % before (loop bench, schematic).
