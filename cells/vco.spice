* Complementary LC oscillator

.subckt vco outp outn vtune b0 b1 b2 b3 b4 ib en fast vdd vss

* cross-coupled pairs
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ start-up gm about twice the tank loss
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM3 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ wide because pfet_01v8 is weak, sets the tank near 1.05 V
XM4 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* tail source
XM5 tail gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 units of XM6, about 2 mA

* bias input
XM6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit at 20 uA

* tail bias filter
XR1 ib gate vss sky130_fd_pr__res_high_po w=0.35 l=800 $ about 800 kOhm, pole near 60 kHz with XC1 and XM5
XC1 gate vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF, charged by ib in about 0.15 us with fast high
XM7 ib fast gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm, far below XR1

* enable
XM8 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off

* tune filter
XR2 vtune vtf vss sky130_fd_pr__res_high_po w=2 l=4.92 $ about 1 kOhm, pole above 30 MHz with the varactors
XC2 vtf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, small beside the varactors

* fixed tank capacitance
XC3 outp vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10 $ 0.3 pF, puts band 0 at 2.75 GHz
XC4 outn vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10

* varactors
* Use many small instances, because the kit model gives every instance a fixed 50 Ohm
* body resistance and one wide device drops to a Q of about 3 in accumulation.
XM11 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 27 fF at most, Q about 100
XM12 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM13 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM14 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM15 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM16 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM17 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM18 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM19 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM20 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM21 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM22 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM23 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM24 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM25 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM26 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM27 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM28 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM29 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM30 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM31 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM32 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM33 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM34 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM35 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM36 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM37 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM38 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM39 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM40 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM41 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM42 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM43 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM44 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM45 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM46 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM47 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM48 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM49 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM50 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM51 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM52 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM53 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM54 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM55 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM56 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM57 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM58 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM59 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM60 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM61 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM62 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM63 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM64 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM65 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM66 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM67 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM68 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM69 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM70 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM71 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM72 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM73 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM74 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM75 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM76 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM77 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM78 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM79 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM80 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM81 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM82 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM83 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM84 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM85 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM86 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM87 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM88 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM89 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM90 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM91 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 27 fF at most, Q about 100
XM92 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM93 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM94 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM95 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM96 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM97 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM98 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM99 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM100 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM101 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM102 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM103 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM104 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM105 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM106 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM107 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM108 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM109 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM110 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM111 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM112 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM113 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM114 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM115 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM116 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM117 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM118 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM119 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM120 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM121 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM122 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM123 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM124 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM125 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM126 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM127 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM128 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM129 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM130 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM131 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM132 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM133 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM134 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM135 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM136 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM137 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM138 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM139 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM140 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM141 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM142 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM143 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM144 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM145 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM146 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM147 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM148 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM149 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM150 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM151 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM152 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM153 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM154 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM155 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM156 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM157 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM158 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM159 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM160 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM161 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM162 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM163 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM164 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM165 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM166 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM167 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM168 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM169 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM170 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* switch node bias for bits that are off
XR3 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm each, 4.5 uA
XR4 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=200
XC5 mid vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds mid against the switch nodes

* bank bit 0
XC10 outp s0p sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68 $ 1 units of 68 fF
XC11 outn s0n sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68
XM171 s0p b0 s0n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=5 ad=4.176 as=4.176 pd=30.54 ps=30.54 $ 24 um a unit, Q about 70 when on
XM172 s0p b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the nodes to vss when on
XM173 s0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM174 s0p bb0 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the off switch and its junctions reverse biased
XM175 s0n bb0 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM176 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM177 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank bit 1
XC20 outp s1p sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10 $ 2 units of 68 fF
XC21 outn s1n sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XM178 s1p b1 s1n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=10 ad=7.656 as=7.656 pd=55.99 ps=55.99 $ 24 um a unit, Q about 70 when on
XM179 s1p b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the nodes to vss when on
XM180 s1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM181 s1p bb1 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the off switch and its junctions reverse biased
XM182 s1n bb1 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM183 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM184 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank bit 2
XC30 outp s2p sky130_fd_pr__cap_mim_m3_1 w=11.51 l=11.51 $ 4 units of 68 fF
XC31 outn s2n sky130_fd_pr__cap_mim_m3_1 w=11.51 l=11.51
XM185 s2p b2 s2n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=19 ad=14.65 as=14.65 pd=106.9 ps=106.9 $ 24 um a unit, Q about 70 when on
XM186 s2p b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the nodes to vss when on
XM187 s2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM188 s2p bb2 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the off switch and its junctions reverse biased
XM189 s2n bb2 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM190 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM191 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank bit 3
XC40 outp s3p sky130_fd_pr__cap_mim_m3_1 w=16.34 l=16.34 $ 8 units of 68 fF
XC41 outn s3n sky130_fd_pr__cap_mim_m3_1 w=16.34 l=16.34
XM192 s3p b3 s3n vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=38 ad=28.57 as=28.57 pd=208.4 ps=208.4 $ 24 um a unit, Q about 70 when on
XM193 s3p b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the nodes to vss when on
XM194 s3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM195 s3p bb3 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the off switch and its junctions reverse biased
XM196 s3n bb3 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM197 bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM198 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank bit 4
XC50 outp s4p sky130_fd_pr__cap_mim_m3_1 w=23.17 l=23.17 $ 16 units of 68 fF
XC51 outn s4n sky130_fd_pr__cap_mim_m3_1 w=23.17 l=23.17
XM199 s4p b4 s4n vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=77 ad=56.4 as=56.4 pd=411.6 ps=411.6 $ 24 um a unit, Q about 70 when on
XM200 s4p b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the nodes to vss when on
XM201 s4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM202 s4p bb4 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the off switch and its junctions reverse biased
XM203 s4n bb4 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM204 bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM205 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends vco
