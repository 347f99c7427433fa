* Tank coil pi model

.subckt coil p n vss

* series branch
L1 p mid 2.8n $ 2.83 nH across p and n with the shunt capacitance
R1 mid n 4.05 $ Q of 10 at 2.4 GHz with the substrate branches

* oxide and substrate at each end
C1 p subp 40f
R2 subp vss 300
C2 n subn 40f
R3 subn vss 300

.ends coil
