* Complementary LC oscillator

.subckt vco outp outn vtune b0 b1 b2 b3 b4 ib en fast vdd vss

* cross-coupled pairs
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ low threshold, so the core starts cold at ss
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM3 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9 $ shortest lvt length, with XM1 sets the tank near 1.0 V
XM4 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9

* tail source and enable
XM5 tail gate foot vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 160 units of XM7, about 2.8 mA
XM6 foot en vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ about 10 Ohm, so it costs the tail about 30 mV

* bias input and tail filter
XM7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit at 20 uA
XR1 ib gate vss sky130_fd_pr__res_high_po w=0.35 l=800 $ about 800 kOhm, pole near 60 kHz with XC1a and XC1b
XC1a gate vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ two 1.5 pF plates make 3 pF, charged by ib in about 0.15 us with fast high
XC1b gate vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XM8 ib fast gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold, so it still shorts XR1 cold at ss with gate near 0.9 V

* tune filter
XR2 vtune vtf vss sky130_fd_pr__res_high_po w=2.85 l=7.52 $ about 1 kOhm, pole near 50 MHz with the varactor gates

* No fixed tank capacitor: the drawn core's own wiring, about 410 fF a tank node (extraction), takes the
* place of a 130 fF plate across the tank and keeps 2.4 GHz near the middle of the bank.

* varactors
* The varactors work in inversion with their gates on the tune line. Their drains and sources are
* coupled to the tank and their wells sit on vdd, so the gate to well capacitance stays off the
* tank. An accumulation varactor of this size would have a Q near 3, because the kit model gives
* every instance a fixed 50 Ohm body network.
XC3a outp chanp sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67 $ three 1.33 pF plates make 4 pF, about 1.8 times the varactor at its largest
XC3b outp chanp sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
XC3c outp chanp sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
XC4a outn chann sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
XC4b outn chann sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
XC4c outn chann sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67

XR3 chanbias chanp vss sky130_fd_pr__res_high_po w=1.41 l=11.04 $ about 2.8 kOhm, costs about a tenth of the tank loss
XR4 chanbias chann vss sky130_fd_pr__res_high_po w=1.41 l=11.04

* channel bias
* XM30 is a copy of the varactor that holds chanbias one threshold above half. The tuning curve
* then follows the threshold over corner and temperature and stays centered near vdd/2. When cold at
* ss it would need more than vdd, and XM30 turns off and leaves chanbias at vdd.
XR5 vdd chanbias vss sky130_fd_pr__res_high_po w=0.35 l=4 $ 25 to 70 uA, so chanbias is a stiff node
XM30 vss half chanbias vdd sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XR6 vdd half vss sky130_fd_pr__res_high_po w=0.35 l=40
XR7 half vss vss sky130_fd_pr__res_high_po w=0.35 l=35 $ puts half at 0.47 vdd

* channel bias filter
* The divider's noise reaches both channels through the follower and moves them together, at some
* -290 MHz/V of clk_out, so half is filtered near 210 kHz. The filter sits ahead of the follower,
* because behind it any current that the channels draw becomes an offset that settles with the filter.
* The follower keeps half clear of the tank's common-mode step at enable, so no switch shorts this
* filter.
XC5a half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 22 plates of 1.82 pF make 40 pF
XC5b half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5c half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5d half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5e half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5f half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5g half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5h half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5i half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5j half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5k half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5l half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5m half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5n half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5o half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5p half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5q half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5r half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5s half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5t half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5u half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5v half vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* varactor devices
XM9 chanp vtf chanp vdd sky130_fd_pr__pfet_01v8 w=676 l=0.18 nf=338 ad=98.6 as=98.02 pd=778.6 ps=774.02 $ two devices a side, because one bin ends at w=1010; 2 um fingers keep the gate poly a small share of the tank loss
XM10 chanp vtf chanp vdd sky130_fd_pr__pfet_01v8 w=676 l=0.18 nf=338 ad=98.6 as=98.02 pd=778.6 ps=774.02
XM11 chann vtf chann vdd sky130_fd_pr__pfet_01v8 w=676 l=0.18 nf=338 ad=98.6 as=98.02 pd=778.6 ps=774.02
XM12 chann vtf chann vdd sky130_fd_pr__pfet_01v8 w=676 l=0.18 nf=338 ad=98.6 as=98.02 pd=778.6 ps=774.02

* bank bit 0
* While a bit is off, a resistor holds each switch node at the tank voltage, which reverse biases the
* switch and lets the node follow a step of the tank common mode. While it is on, the one pull-down
* holds both nodes low through the switch. Each resistor is scaled to its node's capacitance (84 fF a
* unit) for a time constant near 25 ns, so that the tank settles within 0.1 % soon after a band step.
XC10 outp s0p sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64 $ one unit of 67 fF
XC11 outn s0n sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64
XM13 s0p b0 s0n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 24 um a unit in 8 um fingers, which stay inside one model bin
XM14 s0p b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the 20 uA of the two resistors
XR10 outp s0p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kOhm, 8 ns
XR11 outn s0n vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 1
XC20 outp s1p sky130_fd_pr__cap_mim_m3_1 w=8.04 l=8.04
XC21 outn s1n sky130_fd_pr__cap_mim_m3_1 w=8.04 l=8.04
XM15 s1p b1 s1n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XM16 s1p b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR20 outp s1p vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 16 ns
XR21 outn s1n vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank bit 2
XC30 outp s2p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43
XC31 outn s2n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43
XM17 s2p b2 s2n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
XM18 s2p b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR30 outp s2p vss sky130_fd_pr__res_high_po w=0.35 l=76 $ about 77 kOhm, 25 ns
XR31 outn s2n vss sky130_fd_pr__res_high_po w=0.35 l=76

* bank bit 3
XC40 outp s3p sky130_fd_pr__cap_mim_m3_1 w=16.22 l=16.22
XC41 outn s3n sky130_fd_pr__cap_mim_m3_1 w=16.22 l=16.22
XM19 s3p b3 s3n vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5
XM20 s3p b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks about 50 uA
XR40 outp s3p vss sky130_fd_pr__res_high_po w=0.35 l=38 $ about 39 kOhm, 25 ns
XR41 outn s3n vss sky130_fd_pr__res_high_po w=0.35 l=38

* bank bit 4
XC50 outp s4p sky130_fd_pr__cap_mim_m3_1 w=23.00 l=23.00
XC51 outn s4n sky130_fd_pr__cap_mim_m3_1 w=23.00 l=23.00
XM21 s4p b4 s4n vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=48 ad=55.68 as=58 pd=397.9 ps=414.5
XM22 s4p b4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks about 100 uA
XR50 outp s4p vss sky130_fd_pr__res_high_po w=0.35 l=19 $ about 20 kOhm, 25 ns
XR51 outn s4n vss sky130_fd_pr__res_high_po w=0.35 l=19

.ends vco
