* pump bench locked pump
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/pfd.spice
.include ../cells/cp.spice
.include ../cells/lpf.spice
.include ../cells/lockdet.spice
.include ../cells/bbpd.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.param vdd=1.8 code=5 band=15 stop=100n max_step=20p

.subckt pump_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_driver

* supply and bias cell
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMl1 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference and feedback from the edge sources refin and fbin, inverted twice
xr1 refin refb vdd 0 pump_driver
xr2 refb ref vdd 0 pump_driver
xf1 fbin fbb vdd 0 pump_driver
xf2 fbb fb vdd 0 pump_driver

* detector, pump and filter
xpfd ref fb up upb dn dnb vdd 0 pfd
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}
vpre preset 0 0
xcp up upb dn dnb out ib_cp en preset t0 t1 t2 t3 vdd 0 cp
vsense out vtune 0
xlpf vtune 0 lpf

* lock detector and sampler load ref, fb, up and dn as in the loop
xlockdet ref fb up dn lock vdd 0 lockdet
clock lock 0 5f
vo0 o0 0 0
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 {vdd}
cq q 0 5f

* Hold the oscillator off, so that the run needs no 2.4 GHz steps. Its tune input still loads vtune.
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*floor(band/16)}
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco 0 0 vdd 0 vco
xwires outp outn 0 vco_wires
xcoil outp outn 0 coil

* Tighten reltol, because a 10 ps step moves only about 0.5 fC and the default tolerance shifts
* each cycle's charge by up to 0.1 fC.
.option reltol=1e-5
.ic v(vtune)={vdd/2} v(xlpf.rb)={vdd/2}
.tran 50p {stop} 0 {max_step}

.control
set num_threads=1
run
wrdata lock.txt i(vsense) v(vtune) v(up) v(dn)
.endc
.end
