* Pump current sense

.subckt sense ib s0 s1 s2 s3 en hi vdd vss

* bias input and trim legs
* The legs copy the pump's NMOS legs device for device, so the replica carries the up current
* divided by the gain of the pump's PMOS mirror (2.5) at every code, corner and temperature.
XM1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ same as the pump input
XM2 lb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ base, five units of 2 uA
XM3 l0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 l1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5 l2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM6 l3 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM7 ts vdd lb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switches as in the pump
XM8 ts s0 l0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 ts s1 l1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 ts s2 l2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 ts s3 l3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 rep en ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as the pump's XM16

* filter resistor replica
* Five segments equal to the two of the filter resistor give 2.5 times its value, so the drop
* below vdd equals the pump's I R. Same width and type, so the resistor corner cancels.
XR1 vdd r1 vss sky130_fd_pr__res_high_po w=1.41 l=20.16 $ 4.92 kohm, one filter segment
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=20.16
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=20.16
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=20.16
XR5 r4 rep vss sky130_fd_pr__res_high_po w=1.41 l=20.16

* target divider
* Three of ten equal units put the target 0.3 vdd below vdd (0.513 V at 1.71 V, 0.54 V at 1.8 V).
* At 0.286 vdd the trim at ss and 125 C stopped one code short (doc/failures/sense-target.md).
XR6 vdd d1 vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 43 kohm, about 4 uA through the divider
XR7 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=42
XR8 d2 ref vss sky130_fd_pr__res_high_po w=0.35 l=42
XR9 ref d4 vss sky130_fd_pr__res_high_po w=0.35 l=42
XR10 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=42
XR11 d5 d6 vss sky130_fd_pr__res_high_po w=0.35 l=42
XR12 d6 d7 vss sky130_fd_pr__res_high_po w=0.35 l=42
XR13 d7 d8 vss sky130_fd_pr__res_high_po w=0.35 l=42
XR14 d8 d9 vss sky130_fd_pr__res_high_po w=0.35 l=42
XR15 d9 dbot vss sky130_fd_pr__res_high_po w=0.35 l=42
XM13 dbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 ohm, 0.03 % of the lower arm

* comparator
* The second stage copies the load device and half the tail, so it trips where the pair balances
* and the output level of the first stage adds no offset.
XM14 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4 uA
XM15 da rep tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset near 2.5 mV, 0.5 % of the target
XM16 ca ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17 da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 ca da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 co ca vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the load XM18
XM20 co ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, half the tail

* gate with enable and drive hi
XM21 nd co vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of co and en, near minimum
XM22 nd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM23 nd co nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM24 nx en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM25 hi nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives about 20 fF of route to the logic
XM26 hi nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
Cw1 ib vss 5f $ 50 um route
* wire load
Cw2 hi vss 20f $ 200 um route to the logic
.ends sense
