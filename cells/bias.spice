* meitune bias generator
.subckt bias en ib_vco ib_cp ib_div ib_buf ib_sns vdd vss

* invert enable
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* set gm with the beta multiplier
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ unit, overdrive near 0.2 V at 10 uA
* XM2 is four single-finger copies of XM1 rather than one nf=4 device. ngspice bins a device by its
* total width, so 5 um fingers would run on the wide bin, outside its fit, and the unit ratio would drift.
XM2a vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ four units, so gm of XM1 is 1/R
XM2b vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2c vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XM2d vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XR1 ns vss vss sky130_fd_pr__res_high_po w=1.41 l=33 $ about 7.9 kohm for 10 uA a branch
XM3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ wide, because the pfet threshold is near 1 V and headroom is short at 1.71 V
XM4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ matches XM3

* mirror to the consumers
XMo1 ib_vco vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8 $ twice XM4 for 20 uA
XMo2 ib_cp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8 $ twice XM4 for 20 uA
XMo3 ib_div vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8 $ twice XM4 for 20 uA
XMo4 ib_buf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8 $ twice XM4 for 20 uA
XMo5 ib_sns vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8 $ twice XM4 for 20 uA, same as ib_cp so the sense replica follows the pump

* hold the core off while disabled
XMoff1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage into vbp
XMoff2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage out of vbn

* start the core
* The weak pull-up raises kick while vbn is low, and XMs3 then draws current out of vbp. Once the core
* runs, XMs2 holds kick near vss. The pull-up draws about 1 uA for as long as the block is on.
XMs1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits the static current
XMs2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks several times the pull-up once vbn is up
XMs3 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the PMOS diode hard enough to start in tens of ns
XMs4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps the kick off while disabled

* wire load
Cw1 ib_vco vss 30f $ 300 um route
Cw2 ib_cp vss 30f $ 300 um route
Cw3 ib_div vss 30f $ 300 um route
Cw4 ib_buf vss 30f $ 300 um route
Cw5 ib_sns vss 30f $ 300 um route
.ends bias
