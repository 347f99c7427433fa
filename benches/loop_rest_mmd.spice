* MMD held at rest, for the operating point that starts the transistor run
* The MMD's TSPC stages keep their states on clocked nodes, so a divider at rest has no single DC
* state and the whole top's operating point fails at ff. In its place for that one point, this holds
* the divider output low; the transistor run then starts the real MMD from zero.
.subckt mmd clk p0 p1 p2 div vdd vss
rdiv div vss 1k
.ends mmd
