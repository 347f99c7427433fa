* Loop filter

.subckt lpf in vss

* zero resistor
* Sized for K_vco = 435 MHz/V at the oscillator (pump bench oscillator deck, schematic, tt,
* band 15, 0.85 to 0.95 V), I_cp = 50 uA and N = 12: 13.7 kohm puts the zero at 0.38 MHz.
XR1 in rb vss sky130_fd_pr__res_high_po w=1.41 l=58.4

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

* No C2 plate is placed. The loop needs 1.27 pF across the filter, and the oscillator tune
* input alone presents 2.35 pF behind about 2.3 kohm.

.ends lpf
