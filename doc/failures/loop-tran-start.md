# Loop: the transistor run's step gap moves with its start

The transistor run starts in lock from the settling run's state: its tune voltage, its gain word at the
step and its mean phase error before the step, which places the first reference edge. Once the settling
run stepped as soon as lock had held (loop-step-early.md), the transistor run at tt read a step gap of
23.8 % against the model where it had read 10.5 %, and at ss 18.0 % where it had read 6.3 %. It still
counts every divider cycle right and corrects with the right sign at tt and ss.

Runs of the transistor deck at tt (schematic, band 11, model from the tt fit):

| start | tune (V) | gain word | first edge lead (ps) | step gap |
|---|---|---|---|---|
| settling run stepped at cycle 200 (previous bench, hand run to 2.40 us) | 0.85939 | 5556 | 425.0 | 11.1 % |
| settling run stepped once lock held (loop bench) | 0.85941 | 5555 | 437.2 | 23.8 % |
| the same, lead from the mean after the step window (hand run) | 0.85941 | 5555 | 410.5 | 20.4 % |
| the same, gain word 5600 (hand run) | 0.85941 | 5600 | 437.2 | 21.4 % |

The tune voltage and gain word are all but equal, and a lead 15 ps either side of the old one gives about
twice its gap, so the figure does not follow the start in any smooth way. What the runs share is the
top's tank. Over the 300 ns wait its output falls from 1.2147 to 1.2143 GHz at 0.8594 V, about 0.15 %
above the fitted curve's 1.2125 GHz there, and after the step its phase walks away from the model by
about 7.5 ps a cycle. That is the gap between the top's tank and the fitted curve that keeps the row open
at ff (loop-tank-settle.md), smaller at tt and ss, and the start only decides how much of it shows within
ten cycles.

Not fixed. The gap's cause is the slow recovery of the bank's switch nodes (design review finding 36),
which the oscillator's switch-node bias must mend before the transistor run can show the model's step at
every corner. step_agreement stays in `signoff/pending` with these figures.

Since then the transistor run starts from a tank run's settled state (loop-tran-tank-state.md) and reads
the model's start state as a mean over five tank cycles (loop-gate-ripple.md). Its step gap then read
18.5 % at tt and 10.8 % at ss, with the settling run stepping at cycles 70 to 73 (loop bench, schematic).
At ff it read 87.4 %, with the correction check failing, because the tank alone runs 0.27 % above the
fitted curve there.
