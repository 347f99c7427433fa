# Sign-off time: the runs still take 58 % of the first loop's

The sign-off runs of 92a7009 add up to 281.8 run-folder minutes on this 8-core machine, against 483.5
minutes for 6161696 on the same machine (`signoff run --only spec`, clean clones, every core busy). The
aim is half, about 242 minutes. The rest of the time sits in runs whose figures depend on how finely they
are simulated.

| run | minutes | what sets them |
|---|---|---|
| loop settling run, each corner | 13 to 15 | device evaluation of some 480 transistors, about 340 time points a reference cycle |
| dtc 256-code sweep, each of five seeds | about 8 | the 20 ps step cap, 124 000 points |
| loop transistor run, each corner | 7 to 9 | the fit's 8 ps step over 182 ns |
| model bench oscillator fit, each corner | about 5 | 1080 ns a temperature, 300 of them waiting for the bank's switch nodes |

## What was tried

Each trial ran by hand on a copy of a run folder of the 92a7009 sign-off run (schematic), except the first
KLU run, an earlier hand run of the loop bench's transistor deck at tt. The run times below come from single
runs with others beside them, so only a change well over 15 % says anything (see the end of this section).
Time-point counts and figures do not move with the host.

- KLU in place of the default solver. The loop transistor run at tt took 6.0 minutes for 7.2, but its step
  gap moved from 18.18 % to 18.73 %. A 200 ns stretch of the settling run took 78 s either way.
- A larger step cap on the dtc sweep (tt, seed 1 deck). With 50 ps for 20 ps the sweep took 258 s for
  404 s, and the INL read 2.57 ps for 0.90 ps. With trtol = 1 it read 2.39 ps at 50 ps and 3.96 ps at
  100 ps. The INL follows the step, so the 20 ps cap stays.
- A larger step cap on the settling run. With 200 ps or 400 ps for 100 ps, the 200 ns stretch took 8057
  and 8306 time points for 8450, because its edges set the step.
- Device bypass. The settling run's stretch took 70 s for 78 s, inside the host's spread. The dtc deck
  also records that bypass tilted the code sweep by 3 ps at tt, so no bench uses it.
- Saving only the vectors that a script reads. Every figure came out the same and the dtc sweep held
  0.31 GB in place of 1.09 GB, but with eight runs side by side the oscillator fit took 90 to 121 s
  either way (four runs each, mean 105.8 s without and 107.9 s with the save lists). It was left out.

The same sign-off runs, repeated with the save lists on the same machine eight hours later, summed to 304.4
minutes with every figure the same. The unchanged loop transistor run at tt took 8.8 minutes there for
7.6. A clean-clone CI run of 9fd6dbb, with the same benches, summed to 324.9 minutes and took
63 min 20 s, so one run's sum moves by up to 15 % with the host alone, and a comparison needs both runs
close together.

## What is left

These change what a run measures, or a cell, and are not taken here.

- A settling window of 30 cycles after the step in place of 60. In the 92a7009 run the largest gap fell
  at cycles 21, 19 and 26 at tt, ss and ff, and the gaps after cycle 30 were smaller (11.4, 15.5 and
  4.6 ps for 12.8, 21.4 and 5.5 ps). That saves some 9 minutes, and the plan asks for 1.5 us.
- A bias on the oscillator bank's switch nodes that takes out the 300 ns wait of every oscillator fit
  and tank run (finding 36 of the plan's review). By the share of the wait in each fit, that is about
  6 minutes of sign-off runs and as much in the faults (estimate).
