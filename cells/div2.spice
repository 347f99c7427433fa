* CML divide by two

.subckt div2 inp inn ip in qp qn ib vdd vss

* bias input
XM1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA in

* master latch, tracks while inp is high
XM2 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=6 ad=6.525 as=8.7 pd=48.48 ps=64.64 $ 22.5 times XM1, so div2 stays within 1.5 mA at 33 uA of bias
XM3 track1 inp tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide to leave the tail in saturation at 1 V tank common mode
XM4 hold1 inn tail1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5 qn in track1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hold gain near 3 with the 1 kOhm loads
XM6 qp ip track1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7 qn qp hold1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM8 qp qn hold1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR1 vdd qp vss sky130_fd_pr__res_high_po w=2 l=4.92 $ about 1 kOhm, 0.45 to 0.7 V swing over the corners
XR2 vdd qn vss sky130_fd_pr__res_high_po w=2 l=4.92

* slave latch, tracks while inn is high
XM9 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=6 ad=6.525 as=8.7 pd=48.48 ps=64.64
XM10 track2 inn tail2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM11 hold2 inp tail2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM12 in qp track2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM13 ip qn track2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM14 in ip hold2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM15 ip in hold2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR3 vdd ip vss sky130_fd_pr__res_high_po w=2 l=4.92
XR4 vdd in vss sky130_fd_pr__res_high_po w=2 l=4.92

.ends div2
