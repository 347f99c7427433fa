meitune loop transistor run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/sense.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.include ../cells/cml2cmos.spice
.include ../cells/div23.spice
.include ../cells/mmd.spice
.include ../cells/dtc.spice
.include ../cells/bbpd.spice
.include ../cells/pfd.spice
.include ../cells/cp.spice
.include ../cells/lpf.spice
.include ../cells/lockdet.spice
.include ../cells/meitune.spice
.param vdd=1.8

* Band, pump trim, start state and run length
.param band=12 trim=5 vtune_start=0.9
.param stop=200n tmax=8p

* supplies: the IP alone on vdd, the bench drivers on vdrv
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en 0 {vdd}
vlow low 0 0

* band and pump trim, the same code on the sense cell
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}

* logic output driver
.subckt loop_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends loop_driver

* analog top, oscillator on from the start and the pump enabled by the logic
xdut ref clk_out fb div_out q lock hi vtune ib_buf en en low close low b0 b1 b2 b3 b4 t0 t1 t2 t3 t0 t1 t2 t3
+ p0 p1 p2 d0 d1 d2 d3 d4 d5 d6 d7 byp o0 o1 o2 o3 o4 vdd 0 meitune
cload clk_out 0 100f
* logic clock pin and its route
cdivout div_out 0 10f
xbufload ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic and reference in Icarus, reset pulsed at the start
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 15n 0 15.1n {vdd})
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=300p
ain [fb div_out q rst] [fb_d div_out_d q_d rst_d] to_logic
alogic [fb_d div_out_d q_d rst_d] [p2_d p1_d p0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d o4_d o3_d o2_d o1_d o0_d byp_d ref_d close_d] logic
aout [p2_d p1_d p0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d o4_d o3_d o2_d o1_d o0_d byp_d ref_d close_d] [p2_a p1_a p0_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a o4_a o3_a o2_a o1_a o0_a byp_a ref_a close_a] from_logic
xp2a p2_a p2_b vdrv 0 loop_driver
xp2b p2_b p2 vdrv 0 loop_driver
xp1a p1_a p1_b vdrv 0 loop_driver
xp1b p1_b p1 vdrv 0 loop_driver
xp0a p0_a p0_b vdrv 0 loop_driver
xp0b p0_b p0 vdrv 0 loop_driver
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

* Tune line at the settled voltage. The bench adds the tank's state (oscillator, div2 and buffer
* nodes, the varactor gates among them, at a peak of the swing of benches/loop_tank.spice) and every
* other node's rest voltage as .ic lines. The run saves the C1 node (rb inside lpf) and the gates (vtf),
* and the model starts from that whole filter state.
.ic v(vtune)={vtune_start}
* The whole loop at rest has more than one logic state, since the MMD, converter, sampler and lock
* detector hold their states on clocked nodes, and at ss the operating point then fails in gmin and
* source stepping. A 1e9 ohm shunt on every node settles it on one state, and draws about 1 nA from
* vtune, as much as the pump's own leakage.
.options method=trap rshunt=1e9
.csparam stop={stop}
.csparam tmax={tmax}

* Two-step start. At ff the operating point fails even with the shunt, because of the MMD. With rest=1
* the bench takes the operating point with benches/loop_rest_mmd.spice in the MMD's place and prints
* every node; the transistor run gets those voltages as initial conditions and starts with uic, so the
* MMD comes up from zero.
.param rest=0
.csparam rest={rest}

.control
set num_threads=1
set wr_singlescale
if $&rest
  op
  print all
  quit
end
save v(ref) v(fb) v(xdut.div) v(xdut.clk) v(vtune) v(xdut.xlpf.rb) v(xdut.xvco.vtf) i(vdd)
tran $&tmax $&stop 0 $&tmax uic
wrdata waves.txt v(ref) v(fb) v(xdut.div) v(xdut.clk) v(vtune) v(xdut.xlpf.rb) v(xdut.xvco.vtf) i(vdd)
quit
.endc
.end
