* complementary LC oscillator core
.subckt vco outp outn vtune b0 b1 b2 b3 b4 ib en fast vdd vss

* cross-coupled pairs
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM3 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XM4 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* tail source
XM5 tail gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* bias input
XM6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail bias filter
XR1 ib gate vss sky130_fd_pr__res_high_po w=0.35 l=640
XC1 gate vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XM7 ib fast gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable
XM8 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tune filter
XR2 vtune vtf vss sky130_fd_pr__res_high_po w=2 l=4.92
XC2 vtf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* fixed tank capacitance
XC3 outp vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
XC4 outn vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10

* varactors
XM11 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM12 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM13 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM14 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM15 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM16 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM17 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM18 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM19 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM20 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM21 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM22 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM23 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM24 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM25 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM26 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM27 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM28 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM29 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM30 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM31 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM32 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM33 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM34 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM35 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM36 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM37 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM38 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM39 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM40 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM41 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM42 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM43 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM44 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM45 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM46 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM47 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM48 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM49 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM50 vtf outp vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM51 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM52 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM53 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM54 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM55 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM56 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM57 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM58 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM59 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM60 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM61 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM62 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM63 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM64 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM65 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM66 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM67 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM68 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM69 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM70 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM71 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM72 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM73 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM74 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM75 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM76 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM77 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM78 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM79 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM80 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM81 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM82 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM83 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM84 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM85 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM86 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM87 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM88 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM89 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM90 vtf outn vtf vtf sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* bank bit 0
XC10 outp s0p sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68
XC11 outn s0n sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68
XM91 s0p b0 s0n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=5 ad=4.176 as=4.176 pd=30.54 ps=30.54
XM92 s0p b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM93 s0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 1
XC20 outp s1p sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XC21 outn s1n sky130_fd_pr__cap_mim_m3_1 w=8.10 l=8.10
XM94 s1p b1 s1n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=10 ad=7.656 as=7.656 pd=55.99 ps=55.99
XM95 s1p b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM96 s1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 2
XC30 outp s2p sky130_fd_pr__cap_mim_m3_1 w=11.51 l=11.51
XC31 outn s2n sky130_fd_pr__cap_mim_m3_1 w=11.51 l=11.51
XM97 s2p b2 s2n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=19 ad=14.65 as=14.65 pd=106.9 ps=106.9
XM98 s2p b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM99 s2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 3
XC40 outp s3p sky130_fd_pr__cap_mim_m3_1 w=16.34 l=16.34
XC41 outn s3n sky130_fd_pr__cap_mim_m3_1 w=16.34 l=16.34
XM100 s3p b3 s3n vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=38 ad=28.57 as=28.57 pd=208.4 ps=208.4
XM101 s3p b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM102 s3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 4
XC50 outp s4p sky130_fd_pr__cap_mim_m3_1 w=23.17 l=23.17
XC51 outn s4n sky130_fd_pr__cap_mim_m3_1 w=23.17 l=23.17
XM103 s4p b4 s4n vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=77 ad=56.4 as=56.4 pd=411.6 ps=411.6
XM104 s4p b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM105 s4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vco
