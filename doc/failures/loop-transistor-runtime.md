# Loop: the whole transistor loop is too slow for one run a corner

The whole loop on transistors, with about 750 kit devices, ran at about 18 ns of simulated time a minute
at tt with the first cuts of the cells (loop bench, first form, 300 ns run, with other simulations sharing
the machine). Settling from a 300 ps error and 1 us of power in lock need 3 to 4 us, which is 3 to 4 hours
a corner, far over the 30 minutes allowed.

The loop bench therefore uses the two-run form. The settling run has a behavioural oscillator and dividers,
fitted at the same corner by a short transistor run of the oscillator and dividers, and every other block
on transistors. The transistor run has every block on transistors for ten reference cycles, started in
lock with a small phase error. Lock needs both runs, and power comes from the transistor run alone.
