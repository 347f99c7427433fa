# Logic bench: the plant locked outside the supply

In the first `search_fail` case the search ended correctly at band 31 with search_fail set, but the loop
then locked anyway, with vtune at -0.42 V (logic bench, plant of `tests/cases/plant_tt.toml` with its
oscillator scaled by 1.35, model). An override band 10 codes away from the right one locked at 1.69 V in
the same way. Neither case can lock in silicon, so the retry after 4096 cycles and the override without a
search could not be shown.

The cause is the model. `model.analog.Analog` carries the pump charge on the filter and the tuning curve
on in a straight line past both rails, so any band locks once the pump has pushed vtune far enough.

The bench now runs the plant through `RailedAnalog` in `tb/plant.py`, which holds the three filter nodes
between 0 V and vdd after every edge. With it both fast and slow oscillators stay unlocked and search
again after 4096 cycles, and the out-of-reach cases use a band 16 codes away and a 15 % reference step.
The clamp reaches into the model's filter state, so it should go once the model has rails of its own.
