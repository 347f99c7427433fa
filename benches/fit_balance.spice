Model fit: pump balance, reset pulse and lock window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/pfd.spice
.include ../cells/cp.spice
.include ../cells/lpf.spice
.include ../cells/lockdet.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.param vdd=1.8
.param stop=100n band=12

* The script adds the reference and feedback sources (ref_drive, fb_drive) as PWL lists.

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
rbias en_drive en_bias 1k

* kit inverter for the clock edges
.subckt fit_inverter a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fit_inverter

* reference and feedback, inverted twice
xr1 ref_drive refb vdd 0 fit_inverter
xr2 refb ref vdd 0 fit_inverter
xf1 fb_drive fbb vdd 0 fit_inverter
xf2 fbb fb vdd 0 fit_inverter

* bias cell, with its other outputs loaded by their own mirror inputs
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* detector, pump at code 5, filter and lock detector
xpfd ref fb up upb dn dnb vdd 0 pfd
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 0
vpre preset 0 0
xcp up upb dn dnb out ib_cp en_bias preset t0 t1 t2 t3 vdd 0 cp
vsense out vtune 0
xlpf vtune 0 lpf
* wire load
cvtune vtune 0 10f
xlockdet ref fb up dn lock vdd 0 lockdet

* Hold the oscillator off, so that the run needs no tank steps. Its tune input still loads vtune.
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco 0 0 vdd 0 vco
xwires outp outn 0 vco_wires
xcoil outp outn 0 coil

* Tighten reltol, because a 10 ps step moves only about 0.5 fC
.option reltol=1e-5
.ic v(vtune)={vdd/2} v(xlpf.rb)={vdd/2}
.options method=trap
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
tran 20p $&stop 0 20p
wrdata balance i(vsense) v(up) v(dn) v(ref) v(fb) v(xlockdet.ref_late) v(xlockdet.fb_late) v(lock)
echo fit_balance: done
.endc
.end
