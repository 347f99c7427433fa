* CML to CMOS clock converter

.subckt cml2cmos inp inn clk clkout vdd vss

* Couple inputs
* The 100 fF capacitors free the input from the div2 common mode and keep more
* than 90 % of the swing against the first stage's gate.
XC1 inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2 inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Self-biased input inverters, small for low class-A current
* About 40 kohm of feedback holds each gate at its inverter's trip point, with
* the high-pass corner near 40 MHz.
XM1 ap gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 gp ap vss sky130_fd_pr__res_high_po w=0.35 l=40
XM3 an gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 an gn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 gn an vss sky130_fd_pr__res_high_po w=0.35 l=40

* Gain stages, same ratio to share the trip point
* Two stages are needed at ss and -40 C, where the first stage gains only 1.6.
XM5 bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 dp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 dn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 dn bn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Predrivers, fan-out of about 3
XM13 cp dp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM14 cp dp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM15 cn dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM16 cn dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Drive divider clock
* The driver is a full stage of its own because the MMD clock load on the
* predriver pulled the duty cycle to 45.5 % at ss and -40 C.
* Fingers stay single below 7 um, because ngspice picks the model bin from
* the total width and a narrower finger would run outside that bin's fit.
XM17 clk cn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM18 clk cn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Drive output pin, 100 fF
XM19 clkout cp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM20 clkout cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load
C1 clk vss 5f
* wire load
C2 clkout vss 5f

.ends cml2cmos
