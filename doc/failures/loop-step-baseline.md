# Loop: the transistor run's step compared on a one-cycle baseline

The step comparison took each run less its own baseline: the settling run less its mean error over the
64 cycles before the step, the model less the mean of its own run without the step, and the transistor
run less the error of its one cycle before the step. At FRAC 0x9000 the error carries an 8-cycle
sawtooth whenever the DTC_GAIN preset is off the corner's converter (loop-ss-gain-preset.md), and that
one cycle lies somewhere on it. At ss the transistor run and the model agreed within 13 ps in every
cycle after the step, yet step_mismatch_pct read 42.5 %; at tt, 27.6 % with a 10.5 ps largest gap
(loop bench at ss and tt, schematic).

Fix: the model starts from the transistor run's own state at the step cycle, so the transistor run is
now compared with the model's stepped response cycle by cycle, with no baseline on either side; the
sawtooth that both carry cancels. The settling run keeps its means over whole sawtooth periods. The
same runs then give 6.3 % at ss and 10.5 % at tt.
