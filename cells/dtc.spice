* meitune digital-to-time converter

.subckt dtc in out d0 d1 d2 d3 d4 d5 d6 d7 byp vdd vss

* bypass select
XNBYP bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XPBYP bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate the chain off in bypass
XNGATEA gated in gated_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNGATEB gated_stack bypb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPGATEA gated in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPGATEB gated bypb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Hold launch high until the input has fallen and the output has been high for the hold time,
* because the logic registers the next code on the output edge and reads q on its falling edge
XNLAUNCHA launch gated launch_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the ramp driver
XNLAUNCHB launch_stack armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLAUNCHA launch gated vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPLAUNCHB launch armed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNARMA armed launch armed_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only latches
XNARMB armed_stack late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPARMA armed launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPARMB armed late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp driver
XNRAMP ramp launch vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92 $ sets the ramp current and so the LSB
XPRAMPA ramp launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, so the ramp settles within 0.3 mV before the next edge at ss
XPRAMPB ramp launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Slice with low-threshold devices, because at ss and -40 C both kit devices sit near threshold at
* the switching point and the slicer lag then bows the delay by 4 ps
XNSLICE sliced ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ high gm, so its lag changes little with the ramp slope
XPSLICE sliced ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ shortest low-threshold PMOS

* Latch the crossing until launch falls, because a code step kicks the held ramp back over the threshold
XNFIREA fired_b launch fire_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFIREB fire_stack sliced vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFIREC fire_stack out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds
XPFIREA fired_b launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPFIREB fire_hold sliced vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPFIREC fired_b out fire_hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold timer, slow on the rising edge of late_b only
XNTIMER late_b fired_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset of the timer
XPTIMER late_b fired_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the hold time
XCTIMER vss late_b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=1 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ sets the hold time with XPTIMER, 1.6 ns at ff
XNLATE late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLATE late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output mux
XNDIRECTA direct in direct_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDIRECTB direct_stack byp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDIRECTA direct in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDIRECTB direct byp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUTA out fired_b out_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 35 fF
XNOUTB out_stack direct vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOUTA out fired_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOUTB out direct vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
CWIRE ramp vss 8f

* bit 0
XNBIT0 plate0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal plate time constant in every bit
XPBIT0 plate0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0 plate0 ramp plate0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1
XNBIT1 plate1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT1 plate1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 plate1 ramp plate1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 2
XNBIT2 plate2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBIT2 plate2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 plate2 ramp plate2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* bit 3
XNBIT3 plate3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBIT3 plate3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 plate3 ramp plate3 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02

* bit 4
XNBIT4 plate4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPBIT4 plate4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4A plate4 ramp plate4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ repeated bit-3 unit, single finger to stay in one model bin
XC4B plate4 ramp plate4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02

* bit 5
XNBIT5 plate5 d5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XPBIT5 plate5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A plate5 ramp plate5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC5B plate5 ramp plate5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC5C plate5 ramp plate5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC5D plate5 ramp plate5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02

* bit 6
XNBIT6 plate6 d6 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XPBIT6 plate6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC6A plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC6B plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC6C plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC6D plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC6E plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC6F plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC6G plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC6H plate6 ramp plate6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02

* bit 7
XNBIT7 plate7 d7 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
XPBIT7 plate7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7A plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7B plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7C plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7D plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7E plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7F plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7G plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7H plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7I plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7J plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7K plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7L plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7M plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7N plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7O plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
XC7P plate7 ramp plate7 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02

.ends dtc
