meitune loop settling run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/sense.spice
.include ../cells/dtc.spice
.include ../cells/bbpd.spice
.include ../cells/pfd.spice
.include ../cells/cp.spice
.include ../cells/lpf.spice
.include ../cells/lockdet.spice
.param vdd=1.8

* Oscillator curve at this corner, band and temperature: clk_out (Hz) against vtune, a cubic
* between each pair of knots and straight beyond the outer ones, as the model has it
.param k0=0.35 k1=0.625 k2=0.9 k3=1.175 k4=1.45
.param a0=1.15e9 b0=2e8 c0=0 d0=0 a1=1.205e9 b1=2e8 c1=0 d1=0
.param a2=1.26e9 b2=2e8 c2=0 d2=0 a3=1.315e9 b3=2e8 c3=0 d3=0
.param top=1.37e9 slope=2e8
.func span(v, k, a, b, c, d) {a + (v-k)*(b + (v-k)*(c + (v-k)*d))}

* Start state, pump trim and run length
.param vtune_start=0.9 trim=5
.param tune_side=34.3 stop=3.5u tmax=100p

* supplies: the blocks on vdd, the bench drivers on vdrv
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en 0 {vdd}
vlow low 0 0

* pump trim, and the same code on the sense cell
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}

* logic output driver
.subckt loop_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends loop_driver

* oscillator and dividers, behavioural
* count integrates the clk_out cycles at the fitted frequency of the filtered tune voltage, and
* div rises where count reaches target, the sum of the moduli that the logic has loaded, which
* comes in as a binary word. Ideal elements are used on purpose, because these nodes carry
* cycles and not circuit voltages. The edge ramp of 0.3 cycles stays linear in time through
* the first driver's threshold. count starts 5 cycles short of the first target, 0, so that div
* starts low.
ccount count 0 1n
bcount 0 count i=1n*(v(vtf) < k0 ? a0 + b0*(v(vtf)-k0) :
+ v(vtf) < k1 ? span(v(vtf), k0, a0, b0, c0, d0) : v(vtf) < k2 ? span(v(vtf), k1, a1, b1, c1, d1) :
+ v(vtf) < k3 ? span(v(vtf), k2, a2, b2, c2, d2) : v(vtf) < k4 ? span(v(vtf), k3, a3, b3, c3, d3) :
+ top + slope*(v(vtf)-k4))
btarget target 0 v=v(n0)+2*v(n1)+4*v(n2)+8*v(n3)+16*v(n4)+32*v(n5)+64*v(n6)+128*v(n7)+256*v(n8)
+ +512*v(n9)+1024*v(n10)+2048*v(n11)+4096*v(n12)+8192*v(n13)
bedge divsrc 0 v={vdd}*min(max(0.5+(v(count)-v(target))/0.3, 0), 1)
xdiv1 divsrc divb vdrv 0 loop_driver
xdiv2 divb div vdrv 0 loop_driver
* wire load
cdiv div 0 5f

* div buffered for the logic, as in cells/meitune.spice
xdivi1 div_b div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdivi2 div_b div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivo1 div_out div_b 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdivo2 div_out div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* logic clock pin and its route
cdivout div_out 0 10f

* tune input of the oscillator: its filter resistor and the varactor gates behind it
xrtune vtune vtf 0 sky130_fd_pr__res_high_po w=2 l=4.92
xctune vtf 0 sky130_fd_pr__cap_mim_m3_1 w={tune_side} l={tune_side}

* bias, with the oscillator and divider mirror inputs as loads
xbias en ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivload ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufload ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense ib_sns t0 t1 t2 t3 en hi vdd 0 sense

* converter, sampler, phase detector, pump, filter and lock detector
xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 byp vdd 0 dtc
* wire load
cfb fb 0 10f
xbbpd ref fb o0 o1 o2 o3 o4 q vdd 0 bbpd
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vtune ib_cp close low t0 t1 t2 t3 vdd 0 cp
xlpf vtune 0 lpf
* wire load
cvtune vtune 0 10f
xlockdet ref fb up dn lock vdd 0 lockdet
* wire load
cref ref 0 10f

* logic, divider control and reference in Icarus, reset pulsed at the start
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 15n 0 15.1n {vdd})
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model to_count dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
.model to_tick dac_bridge out_low=0 out_high=1 t_rise=5p t_fall=5p
.model logic d_cosim simulation="ivlng" sim_args=["settle_cosim.vvp"] delay=300p
ain [div div_out fb q lock rst] [div_d div_out_d fb_d q_d lock_d rst_d] to_logic
alogic [div_d div_out_d fb_d q_d lock_d rst_d] [n13_d n12_d n11_d n10_d n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d tick_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d o4_d o3_d o2_d o1_d o0_d byp_d ref_d close_d done_d] logic
acount [n13_d n12_d n11_d n10_d n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d] [n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0] to_count
atick [tick_d] [tick] to_tick
rtick tick 0 1meg
adone [done_d] [done] to_tick
rdone done 0 1meg
aout [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d o4_d o3_d o2_d o1_d o0_d byp_d ref_d close_d] [d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a o4_a o3_a o2_a o1_a o0_a byp_a ref_a close_a] from_logic
xd7a d7_a d7_b vdrv 0 loop_driver
xd7b d7_b d7 vdrv 0 loop_driver
xd6a d6_a d6_b vdrv 0 loop_driver
xd6b d6_b d6 vdrv 0 loop_driver
xd5a d5_a d5_b vdrv 0 loop_driver
xd5b d5_b d5 vdrv 0 loop_driver
xd4a d4_a d4_b vdrv 0 loop_driver
xd4b d4_b d4 vdrv 0 loop_driver
xd3a d3_a d3_b vdrv 0 loop_driver
xd3b d3_b d3 vdrv 0 loop_driver
xd2a d2_a d2_b vdrv 0 loop_driver
xd2b d2_b d2 vdrv 0 loop_driver
xd1a d1_a d1_b vdrv 0 loop_driver
xd1b d1_b d1 vdrv 0 loop_driver
xd0a d0_a d0_b vdrv 0 loop_driver
xd0b d0_b d0 vdrv 0 loop_driver
xo4a o4_a o4_b vdrv 0 loop_driver
xo4b o4_b o4 vdrv 0 loop_driver
xo3a o3_a o3_b vdrv 0 loop_driver
xo3b o3_b o3 vdrv 0 loop_driver
xo2a o2_a o2_b vdrv 0 loop_driver
xo2b o2_b o2 vdrv 0 loop_driver
xo1a o1_a o1_b vdrv 0 loop_driver
xo1b o1_b o1 vdrv 0 loop_driver
xo0a o0_a o0_b vdrv 0 loop_driver
xo0b o0_b o0 vdrv 0 loop_driver
xbypa byp_a byp_b vdrv 0 loop_driver
xbypb byp_b byp vdrv 0 loop_driver
xrefa ref_a ref_b vdrv 0 loop_driver
xrefb ref_b ref vdrv 0 loop_driver
xclosea close_a close_b vdrv 0 loop_driver
xcloseb close_b close vdrv 0 loop_driver

* start state
.ic v(vtune)={vtune_start} v(vtf)={vtune_start} v(count)=-5

* The run saves the filter's C1 node (rb inside lpf) and the varactor gates (vtf), so that the
* model can start from the whole filter state
* The loop at rest has more than one logic state, because its converter, sampler and lock detector
* hold their states on clocked nodes. A 1e12 ohm shunt on every node helps the operating point onto
* one of them, as in the transistor run, and draws under 2 pA from any node.
.options method=trap rshunt=1e12
.csparam stop={stop}
.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
save v(ref) v(fb) v(vtune) v(xlpf.rb) v(vtf) v(lock) v(done)
* Stop where the logic marks the end of the window after the step; stop bounds a run that never steps
stop when v(done) > 0.5
tran $&tmax $&stop 0 $&tmax
wrdata waves.txt v(ref) v(fb) v(vtune) v(xlpf.rb) v(vtf) v(lock) v(done)
quit
.endc
.end
