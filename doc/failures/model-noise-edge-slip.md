# Model: a phase noise step that swallowed a divider edge

After the channel common-mode noise joined the oscillator's random walk, the model bench at ff gave
sweep_locked 0 (model on the ff fit of the schematic, `make fit CORNER=ff`). The sweep of 0xA5C3 from
125 to -40 C reported a loss of lock, which had come about 190 cycles after the first lock at 125 C,
before the sweep began: the phase error stepped from -22 ps to +884 ps in one cycle, and the loop
went back to close and locked again.

The model adds the oscillator's random walk to its cycle count once a reference cycle. When that step
carried the count just past the MMD's next edge, the edge search took the next whole output cycle as
its target, so the feedback edge came one output period (833 ps) late. Which step does it depends only
on the noise sequence, so the fault had been there before the new source changed the draws.

Fix, in the model: an MMD edge that the count has passed by less than 0.01 of a cycle, far above one
reference cycle's step, is due at once. The ff fit then gave sweep_locked 1, and every model row was
met at tt, ss and ff (`python3 benches/loop.py --model --params model/params/CORNER.toml`).
