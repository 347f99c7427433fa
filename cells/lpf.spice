* Loop filter

.subckt lpf in vss

* zero resistor, 32.7 kohm in two segments
XR1 in ra vss sky130_fd_pr__res_high_po w=1.41 l=67
XR2 ra rb vss sky130_fd_pr__res_high_po w=1.41 l=67

* C1, 12.7 pF in four plates
XC1 rb vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XC2 rb vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XC3 rb vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XC4 rb vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* C2, 0.53 pF
XC5 in vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends lpf
