* tank coil pi model
.subckt coil p n vss

* series branch
* Q = 10 at 2.4 GHz with the substrate branches included
L1 p mid 2.8n
R1 mid n 4.05

* oxide and substrate at each end
C1 p subp 40f
R2 subp vss 300
C2 n subn 40f
R3 subn vss 300

.ends coil
