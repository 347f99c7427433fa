# Charge accuracy of the small-gain figure

The first pump bench ran its locked decks at the default reltol and gave small_gain_pct = 121 % at tt.
A step of 10 ps moves only about 0.5 fC a cycle, and the charge of one cycle shifted by up to 0.1 fC
from one phase offset to the next, so the slope over +-10 ps was mostly simulator error. Rerunning the
same slope deck (schematic, tt, 1.8 V, 27 C, lock at +22.9 ps) gave 51.1 uA against 48.1 uA at
reltol = 1e-4 (106 %) and 49.2 uA against 48.3 uA at reltol = 1e-5 (102 %).

The fix is reltol = 1e-5 in every locked deck, which costs about 60 % more time a run.
