* meitune analog top

.subckt meitune ref clk_out fb div_out q lock hi vtune ib_buf en_bias en_vco fast en_cp preset
+ b0 b1 b2 b3 b4 t0 t1 t2 t3 s0 s1 s2 s3 p0 p1 p2 d0 d1 d2 d3 d4 d5 d6 d7 byp o0 o1 o2 o3 o4 vdd vss

* bias and pump current sense
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd vss bias
xsense ib_sns s0 s1 s2 s3 en_bias hi vdd vss sense

* oscillator, tank wiring and coil
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en_vco fast vdd vss vco
xwires outp outn vss vco_wires
xcoil outp outn vss coil

* divide by two and output buffer
xdiv2 outp outn ip in qp qn ib_div vdd vss div2
xbuf ip in clk clk_out vdd vss cml2cmos
* wire load
cqp qp vss 2f
* wire load
cqn qn vss 2f

* multi-modulus divider and converter
xmmd clk p0 p1 p2 div vdd vss mmd
xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 byp vdd vss dtc
* wire load
cdiv div vss 5f
* wire load
cfb fb vss 10f

* div buffered for the logic
* A minimum inverter takes div so that the DTC input sees only about 2 fF more, and the second stage, at
* about three times its width, drives the logic's clock pin and its route.
xdivi1 div_b div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdivi2 div_b div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivo1 div_out div_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdivo2 div_out div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* sampler
xbbpd ref fb o0 o1 o2 o3 o4 q vdd vss bbpd

* phase detector, pump and filter
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vtune ib_cp en_cp preset t0 t1 t2 t3 vdd vss cp
xlpf vtune vss lpf
* wire load
cvtune vtune vss 10f

* lock detector
xlockdet ref fb up dn lock vdd vss lockdet
* wire load
cref ref vss 10f
.ends meitune
