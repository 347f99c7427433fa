* meitune analog top

.subckt meitune ref clk_out fb q lock hi vtune ib_buf en_bias en_vco fast en_cp preset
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
