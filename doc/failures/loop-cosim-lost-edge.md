# Loop: a d_cosim output edge lost in lock

The first behavioural loop kept its reference, PFD and converter inside the Icarus module and sent up,
down and the feedback edge to ngspice. It locked to within 3 ps and then, about once a microsecond, lost a
feedback edge. The pump saw a reference edge with no feedback edge, drove up for a whole cycle, and the
phase error jumped by 200 to 800 ps (settling run at tt, FRAC 0x9000, first behavioural version).

The edges were lost where two outputs of the same d_cosim instance changed within a picosecond of each
other, as up and the feedback edge do in lock. The Verilog log showed the edge, and the bridged analog node
never moved.

The fix keeps every delay that matters in ngspice. The settling run now has the converter, sampler, PFD and
pump on transistors, and the module sends out only the divider edge and the codes, which never change
within a picosecond of each other. A loop whose module must send both PFD outputs should send only their
net (up and not down, down and not up).
