* meitune lock detector
.subckt lockdet ref fb up dn q vdd vss

* The window is each delay less the time from an edge to the end of its PFD pulse. Each delay
* therefore starts with eight inverters of the PFD's reset path sizes, which follow that time over
* the transistor corners, and two RC stages set the rest. With RC stages alone the window fell to
* 0.54 ns at ss with low passives.

* delay the reference
XMr1 ref_1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the input
XMr2 ref_1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr9 ref_d1 ref_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the PFD reset delay, twice over
XMr10 ref_d1 ref_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr11 ref_d2 ref_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr12 ref_d2 ref_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr13 ref_d3 ref_d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr14 ref_d3 ref_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr15 ref_d4 ref_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr16 ref_d4 ref_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr17 ref_d5 ref_d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr18 ref_d5 ref_d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr19 ref_d6 ref_d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr20 ref_d6 ref_d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr21 ref_d7 ref_d6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr22 ref_d7 ref_d6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr23 ref_d8 ref_d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr24 ref_d8 ref_d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr3 ref_2 ref_d8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so its on-resistance stays small against the resistor at ss and -40 C
XMr4 ref_2 ref_d8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRr1 ref_2 ref_rc1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ about 11 kohm, with the capacitor a time constant near 0.5 ns
XCr1 ref_rc1 vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ about 45 fF
XMr5 ref_3 ref_rc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr6 ref_3 ref_rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRr2 ref_3 ref_rc2 vss sky130_fd_pr__res_high_po w=0.69 l=23.5
XCr2 ref_rc2 vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XMr7 ref_late ref_rc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr8 ref_late ref_rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delay the feedback
XMf1 fb_1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf2 fb_1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf9 fb_d1 fb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf10 fb_d1 fb_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf11 fb_d2 fb_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf12 fb_d2 fb_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf13 fb_d3 fb_d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf14 fb_d3 fb_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf15 fb_d4 fb_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf16 fb_d4 fb_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf17 fb_d5 fb_d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf18 fb_d5 fb_d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf19 fb_d6 fb_d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf20 fb_d6 fb_d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf21 fb_d7 fb_d6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf22 fb_d7 fb_d6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf23 fb_d8 fb_d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf24 fb_d8 fb_d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf3 fb_2 fb_d8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf4 fb_2 fb_d8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRf1 fb_2 fb_rc1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5
XCf1 fb_rc1 vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XMf5 fb_3 fb_rc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf6 fb_3 fb_rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRf2 fb_3 fb_rc2 vss sky130_fd_pr__res_high_po w=0.69 l=23.5
XCf2 fb_rc2 vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XMf7 fb_late fb_rc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf8 fb_late fb_rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sample up at the late reference
XMa1 ua_clkb ref_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum throughout, a static flop at 100 MHz needs no more
XMa2 ua_clkb ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa3 ua_clk ua_clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa4 ua_clk ua_clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa5 up ua_clkb ua_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa6 up ua_clk ua_master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa7 ua_masterb ua_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa8 ua_masterb ua_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa9 ua_masterk ua_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa10 ua_masterk ua_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa11 ua_masterk ua_clk ua_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa12 ua_masterk ua_clkb ua_master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa13 ua_masterb ua_clk ua_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa14 ua_masterb ua_clkb ua_slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa15 ua_q ua_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa16 ua_q ua_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa17 ua_slavek ua_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa18 ua_slavek ua_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa19 ua_slavek ua_clkb ua_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa20 ua_slavek ua_clk ua_slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sample dn at the late feedback
XMb1 db_clkb fb_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same flop as for up
XMb2 db_clkb fb_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb3 db_clk db_clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb4 db_clk db_clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb5 dn db_clkb db_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb6 dn db_clk db_master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb7 db_masterb db_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb8 db_masterb db_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb9 db_masterk db_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb10 db_masterk db_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb11 db_masterk db_clk db_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb12 db_masterk db_clkb db_master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb13 db_masterb db_clk db_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb14 db_masterb db_clkb db_slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb15 db_q db_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb16 db_q db_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb17 db_slavek db_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb18 db_slavek db_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb19 db_slavek db_clkb db_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb20 db_slavek db_clk db_slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* combine the two flags
XMo1 qb_mid ua_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, twice the inverter pfet
XMo2 qb db_q qb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMo3 qb ua_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMo4 qb db_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMo5 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, drives the route to the logic
XMo6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire load
Cw1 q vss 20f $ 200 um route to the logic
.ends lockdet
