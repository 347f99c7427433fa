Model fit: oscillator start from enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8
.param band=12 tune=0.9 enable_at=10n tstep=8p stop=220n

vdd vdd 0 {vdd}
vtune tune_drive 0 {tune}
rtune tune_drive vtune 100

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

* kit inverter for the enable edges
.subckt fit_inverter a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fit_inverter

* bias on from the start, en and fast rise together as the sequencer drives them
ven en_drive 0 {vdd}
rbias en_drive en_bias 1k
vstep step 0 pulse(0 {vdd} {enable_at} 50p 50p 1 2)
xen1 step en_mid vdd 0 fit_inverter
xen2 en_mid en vdd 0 fit_inverter
xfast1 step fast_mid vdd 0 fit_inverter
xfast2 fast_mid fast vdd 0 fit_inverter

* bias cell, its other outputs loaded by their own mirror inputs
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* oscillator with its wiring, coil and divider
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd 0 vco
xwires outp outn 0 vco_wires
xcoil outp outn 0 coil
xdiv outp outn ip in qp qn ib_div vdd 0 div2
cip ip 0 12f
cin in 0 12f
cqp qp 0 12f
cqn qn 0 12f

* Unbalance the tank by a few fF, so that a noiseless run leaves its balance point after en rises
cseed outp 0 2f

.options method=trap
.csparam tstep={tstep}
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
tran $&tstep $&stop
wrdata start v(outp)-v(outn) v(en)
echo fit_start: done
.endc
.end
