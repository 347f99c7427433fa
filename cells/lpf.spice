* Loop filter

.subckt lpf in vss

* zero resistor
* Two segments, because the sense cell replicates the resistor from five of the same segment.
XR1 in ra vss sky130_fd_pr__res_high_po w=1.41 l=20.16 $ 4.92 kohm, with XR2 puts the zero at 175 kHz, near the crossover over 7
XR2 ra rb vss sky130_fd_pr__res_high_po w=1.41 l=20.16

* C1, 92 pF in 25 plates
XC1 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8 $ 3.69 pF, near the 100 pF limit for the most phase margin
XC2 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC3 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC4 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC5 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC6 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC7 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC8 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC9 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC10 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC11 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC12 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC13 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC14 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC15 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC16 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC17 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC18 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC19 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC20 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC21 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC22 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC23 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC24 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8
XC25 rb vss sky130_fd_pr__cap_mim_m3_1 w=42.8 l=42.8

* C2, 0.5 pF
* The tune input already adds its varactor gates behind its own resistor. The plate is kept
* because without it vtune jumps by 30 to 40 mV at each pump edge, the dump buffer cannot
* follow, and the pump balance moved by 13 ps at tt.
XC26 in vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF

.ends lpf
