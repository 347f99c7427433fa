* Loop filter

.subckt lpf in vss

* zero resistor
XR1 in rb vss sky130_fd_pr__res_high_po w=1.41 l=58.4 $ 13.7 kohm, zero at 0.38 MHz for K_vco = 435 MHz/V (pump bench kvco_mhz_v, schematic, tt), 50 uA and N = 12

* C1, 30.5 pF in ten plates
XC1 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC2 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC3 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC4 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC5 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC6 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC7 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC8 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC9 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
XC10 rb vss sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9

* C2, 0.5 pF
* The loop alone would take 1.27 pF here, and the oscillator tune input already adds 2.35 pF
* behind about 2.3 kohm. The plate is kept because without it vtune jumps by 30 to 40 mV at
* each pump edge, the dump buffer cannot follow, and the pump balance moved by 13 ps at tt.
XC11 in vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends lpf
