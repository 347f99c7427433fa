# Pump trim: a longer sense wait wrapped its counter

The pump trim waits SettleCycles reference cycles after each change of s before it samples hi. The
wait was already a localparam of 32, but its counter was a fixed 5 bits wide, so any wait above 32
would have been cut to its low 5 bits without an error. Built alone with a wait of 100 cycles, the
successive approximation stepped every 4 cycles (logic bench, `test_pump_trim` with the counter held
at 5 bits, RTL on Icarus against a comparator stand-in, not a schematic).

The counter width now follows the wait ($clog2 of SettleCycles + 1). The wait is set once, as
SenseSettleCycles at the top of `rtl/meitune_ctrl.sv`, and `model/logic.py` reads it from there, so
the mirror cannot drift from the RTL. You must raise it whenever the sense cell's settling time is
measured above the present wait. `test_pump_trim` checks the spacing of the trials at 100 cycles.
