Drawn core start-up, tail current and supply drops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8
.param band=16 tune=0.9 cm=0.9 tstep=7p stop=12n

* The core is the extracted vco netlist with a 0 V source in the foot terminal of each enable finger,
* which benches/vco_rc.py includes after these cells together with .save lines for those sources and the
* device terminals.

* supplies
vdd vdd 0 {vdd}
vtune vtune 0 {tune}

* band bits through a logic driver resistance
vb0 drive0 0 {vdd*(band-2*floor(band/2))}
vb1 drive1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 drive2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 drive3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 drive4 0 {vdd*(floor(band/16)-2*floor(band/32))}
rb0 drive0 b0 1k
rb1 drive1 b1 1k
rb2 drive2 b2 1k
rb3 drive3 b3 1k
rb4 drive4 b4 1k

* enables held, fast low
ven en_drive 0 {vdd}
ren en_drive en 1k
rbias en_drive en_bias 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k

* bias cell, with its other outputs loaded by their own mirror inputs
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* extracted core with the coil and divider
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd 0 vco
xcoil outp outn 0 coil
xdiv outp outn ip in qp qn ib_div vdd 0 div2

* cml2cmos input and 20 um of wire on ip and in, the same dummy on qp and qn
cip ip 0 12f
cin in 0 12f
cqp qp 0 12f
cqn qn 0 12f

* Kick the tank and the divider off their balance points, because a noiseless run stays there. Without
* uic the operating point also sets the wiring pieces of outp and outn on the RC netlist.
.ic v(outp)={cm+0.01} v(outn)={cm-0.01} v(ip)={vdd-0.1} v(in)={vdd-0.6}

* KLU runs the RC netlist 2.5 times faster than the default solver, with the same waveforms to eight digits.
.options method=trap klu
.csparam tstep={tstep}
.csparam stop={stop}

.control
set num_threads=1
set filetype=ascii
tran $&tstep $&stop
write start.raw
echo vco_rc: start run done
.endc
.end
