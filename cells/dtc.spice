* meitune digital-to-time converter

.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 byp vdd vss

* bypass select
XNBYP bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XPBYP bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate the chain off in bypass
XNGATEA gated in gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one load on the input edge
XNGATEB gate_stack bypb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPGATEA gated in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPGATEB gated bypb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Hold launch high until the ramp has crossed, because the input pulse can end first at slow corners
XNLAUNCHA launch gated launch_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the ramp driver
XNLAUNCHB launch_stack armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLAUNCHA launch gated vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPLAUNCHB launch armed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNARMA armed launch arm_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only latches
XNARMB arm_stack sharp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPARMA armed launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPARMB armed sharp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp driver
XNRAMP ramp launch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the ramp current and so the LSB
XPRAMP ramp launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* threshold and sharpening
XNSLICE sliced ramp vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.7308 as=0.7308 pd=5.91 ps=5.91 $ high gm, so its lag changes little with the ramp slope
XPSLICE sliced ramp vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=1.4616 as=1.4616 pd=10.95 ps=10.95
XNSHARP1 sharp1 sliced vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSHARP1 sharp1 sliced vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSHARP2 sharp2 sharp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSHARP2 sharp2 sharp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mux
XNDELAYEDA delayed sharp2 delayed_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDELAYEDB delayed_stack bypb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDELAYEDA delayed sharp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDELAYEDB delayed bypb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDIRECTA direct in direct_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDIRECTB direct_stack byp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDIRECTA direct in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDIRECTB direct byp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTA out delayed out_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 35 fF
XNOUTB out_stack direct vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOUTA out delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOUTB out direct vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
CWIRE ramp vss 8f

* bit 0 driver
XNBIT0A bit0_a d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT0A bit0_a d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT0B bit0_b bit0_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT0B bit0_b bit0_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT0D plate0 bit0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the plate time constant near that of bit 0
XPBIT0D plate0 bit0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1 driver
XNBIT1A bit1_a d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT1A bit1_a d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT1B bit1_b bit1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT1B bit1_b bit1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT1D plate1 bit1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the plate time constant near that of bit 0
XPBIT1D plate1 bit1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2 driver
XNBIT2A bit2_a d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT2A bit2_a d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT2B bit2_b bit2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT2B bit2_b bit2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT2D plate2 bit2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keeps the plate time constant near that of bit 0
XPBIT2D plate2 bit2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3 driver
XNBIT3A bit3_a d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT3A bit3_a d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT3B bit3_b bit3_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT3B bit3_b bit3_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT3D plate3 bit3_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ keeps the plate time constant near that of bit 0
XPBIT3D plate3 bit3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 4 driver
XNBIT4A bit4_a d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT4A bit4_a d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT4B bit4_b bit4_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBIT4B bit4_b bit4_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNBIT4D plate4 bit4_b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ keeps the plate time constant near that of bit 0
XPBIT4D plate4 bit4_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* bit 5 driver
XNBIT5A bit5_a d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT5A bit5_a d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT5B bit5_b bit5_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPBIT5B bit5_b bit5_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XNBIT5D plate5 bit5_b vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=8 ad=2.1924 as=2.1924 pd=17.73 ps=17.73 $ keeps the plate time constant near that of bit 0
XPBIT5D plate5 bit5_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=1.218 as=1.218 pd=9.85 ps=9.85

* bit 6 driver
XNBIT6A bit6_a d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT6A bit6_a d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBIT6B bit6_b bit6_a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XPBIT6B bit6_b bit6_a vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XNBIT6D plate6 bit6_b vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=16 ad=4.1412 as=4.1412 pd=33.49 ps=33.49 $ keeps the plate time constant near that of bit 0
XPBIT6D plate6 bit6_b vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=8 ad=2.1924 as=2.1924 pd=17.73 ps=17.73

* bit 7 driver
XNBIT7A bit7_a d7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBIT7A bit7_a d7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNBIT7B bit7_b bit7_a vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XPBIT7B bit7_b bit7_a vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XNBIT7D plate7 bit7_b vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 nf=32 ad=8.0388 as=8.0388 pd=65.01 ps=65.01 $ keeps the plate time constant near that of bit 0
XPBIT7D plate7 bit7_b vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=16 ad=4.1412 as=4.1412 pd=33.49 ps=33.49

* Make the single-finger units of bits 0 to 3 2 % wider, because they sit in another model bin than the 16-finger units
* bit 0 capacitors
XC0_0 plate0 ramp plate0 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29

* bit 1 capacitors
XC1_0 plate1 ramp plate1 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC1_1 plate1 ramp plate1 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29

* bit 2 capacitors
XC2_0 plate2 ramp plate2 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC2_1 plate2 ramp plate2 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC2_2 plate2 ramp plate2 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC2_3 plate2 ramp plate2 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29

* bit 3 capacitors
XC3_0 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC3_1 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC3_2 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC3_3 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC3_4 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC3_5 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC3_6 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
XC3_7 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=0.855 l=0.5 nf=1 ad=0.2479 as=0.2479 pd=2.29 ps=2.29

* bit 4 capacitors
XC4_0 plate4 ramp plate4 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21

* bit 5 capacitors
XC5_0 plate5 ramp plate5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC5_1 plate5 ramp plate5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21

* bit 6 capacitors
XC6_0 plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC6_1 plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC6_2 plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC6_3 plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21

* bit 7 capacitors
XC7_0 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC7_1 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC7_2 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC7_3 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC7_4 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC7_5 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC7_6 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XC7_7 plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21

* Load the ramp with a fixed part to narrow the range of slopes, because the threshold lag is not linear in slope
XCFIX_0 vss ramp vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XCFIX_1 vss ramp vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XCFIX_2 vss ramp vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21
XCFIX_3 vss ramp vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=16 ad=2.0706 as=2.0706 pd=19.21 ps=19.21

.ends dtc
