* dtc and sampler bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/dtc.spice
.include ../cells/bbpd.spice
.include ../cells/pfd.spice
.param vdd=1.8
.param bypass=0
.param tstop=100n
.param tstep=10p
.param tmax=20p
.param tfrom=5n
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam tmax={tmax}
.csparam tfrom={tfrom}

* Ramp the supplies from zero instead of solving an operating point, because the latches in the
* converter and the sampler can leave the solver on a mid-rail non-solution at ss
VBENCH vbench 0 PWL(0 0 1n {vdd})
VDTC vdtc 0 PWL(0 0 1n {vdd})
VBBPD vbbpd 0 PWL(0 0 1n {vdd})

* converter, sampler and phase detector
XDTC in out d0 d1 d2 d3 d4 d5 d6 d7 byp vdtc 0 dtc
XBBPD ref out o0 o1 o2 o3 o4 q vbbpd 0 bbpd
XPFD ref out up upb dn dnb vbench 0 pfd
VBYP byp 0 {bypass*vdd}

* logic loads
XNQ q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQ q_load q vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CLOGIC out 0 5f
* wire load
CROUTE out 0 10f

* edge and reference through two inverters each
.subckt bench_buffer a y vdd vss
XNA mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB y mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends bench_buffer
XBUFIN edge_src in vbench 0 bench_buffer
XBUFREF ref_src ref vbench 0 bench_buffer

* Drive the code pins through 1 kohm, as a logic flop would
RCODE0 code0_src d0 1k
RCODE1 code1_src d1 1k
RCODE2 code2_src d2 1k
RCODE3 code3_src d3 1k
RCODE4 code4_src d4 1k
RCODE5 code5_src d5 1k
RCODE6 code6_src d6 1k
RCODE7 code7_src d7 1k

* trim pins through 1 kohm likewise
RTRIM0 trim0_src o0 1k
RTRIM1 trim1_src o1 1k
RTRIM2 trim2_src o2 1k
RTRIM3 trim3_src o3 1k
RTRIM4 trim4_src o4 1k

* The script adds the sources of edge_src, ref_src, code0_src to code7_src and trim0_src to trim4_src
* Leave device bypass off, because it tilted the code sweep by 3 ps at tt
.options method=trap

.control
tran $&tstep $&tstop 0 $&tmax uic
meas tran idtc avg i(VDTC) from=$&tfrom to=$&tstop
meas tran ibbpd avg i(VBBPD) from=$&tfrom to=$&tstop
set filetype=binary
write waves.raw v(in) v(out) v(ref) v(xbbpd.trim) v(q) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
quit
.endc
.end
