Oscillator start from enable and band step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8
.param band=15 tune=0.9 enable_at=20n fast_for=0.5u tstep=7p stop=3.3u

* The band moves from band to band_next at step_at, which lies past stop in a run without a step.
.param band_next=15 step_at=1

* supplies, split to measure each block
vdd vdd 0 {vdd}
vvco vdd vdd_vco 0
vdiv vdd vdd_div 0
vtune vtune 0 {tune}

* band bits through a logic driver resistance
vb0 drive0 0 pwl(0 {vdd*(band-2*floor(band/2))} {step_at} {vdd*(band-2*floor(band/2))} {step_at+50p} {vdd*(band_next-2*floor(band_next/2))})
vb1 drive1 0 pwl(0 {vdd*(floor(band/2)-2*floor(band/4))} {step_at} {vdd*(floor(band/2)-2*floor(band/4))} {step_at+50p} {vdd*(floor(band_next/2)-2*floor(band_next/4))})
vb2 drive2 0 pwl(0 {vdd*(floor(band/4)-2*floor(band/8))} {step_at} {vdd*(floor(band/4)-2*floor(band/8))} {step_at+50p} {vdd*(floor(band_next/4)-2*floor(band_next/8))})
vb3 drive3 0 pwl(0 {vdd*(floor(band/8)-2*floor(band/16))} {step_at} {vdd*(floor(band/8)-2*floor(band/16))} {step_at+50p} {vdd*(floor(band_next/8)-2*floor(band_next/16))})
vb4 drive4 0 pwl(0 {vdd*(floor(band/16)-2*floor(band/32))} {step_at} {vdd*(floor(band/16)-2*floor(band/32))} {step_at+50p} {vdd*(floor(band_next/16)-2*floor(band_next/32))})
rb0 drive0 b0 1k
rb1 drive1 b1 1k
rb2 drive2 b2 1k
rb3 drive3 b3 1k
rb4 drive4 b4 1k

* kit inverter
.subckt inverter a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter

* bias on from the start, as the sequencer leaves it 1 us ahead of the oscillator
ven en_drive 0 {vdd}
rbias en_drive en_bias 1k

* raise en and fast together through two inverters each, and drop fast after fast_for
vstep step 0 pulse(0 {vdd} {enable_at} 50p 50p 1 2)
vfast_step fast_step 0 pulse(0 {vdd} {enable_at} 50p 50p {fast_for} 2)
xen1 step en_mid vdd 0 inverter
xen2 en_mid en vdd 0 inverter
xfast1 fast_step fast_mid vdd 0 inverter
xfast2 fast_mid fast vdd 0 inverter

* bias cell, with the pump, sense and spare outputs loaded by their own mirror inputs
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
vmvco ib_vco ib_vco_in 0
vmdiv ib_div ib_div_in 0
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* oscillator with its wiring, coil and divider
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco_in en fast vdd_vco 0 vco
xwires outp outn 0 vco_wires
xcoil outp outn 0 coil
xdiv outp outn ip in qp qn ib_div_in vdd_div 0 div2

* cml2cmos input and 20 um of wire on ip and in, the same dummy on qp and qn
cip ip 0 12f
cin in 0 12f
cqp qp 0 12f
cqn qn 0 12f

* Unbalance the tank and the divider by a few fF, so that a noiseless run leaves its balance point
cseed_tank outp 0 2f
cseed_div ip 0 1f

* reltol 1e-5: once fast falls, the tail's gate hangs on 800 kOhm and 3 pF, and at the default tolerance the
* solver charges it so that the core's current creeps and the output fell 0.36 % over the count window at
* ss and -40 C, against 0.011 % at 1e-5 (doc/failures/osc-tail-creep.md)
.options method=trap reltol=1e-5
.csparam tstep={tstep}
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale

tran $&tstep $&stop
wrdata start.txt v(outp)-v(outn) v(ip)-v(in) i(vvco) i(vdiv) v(outp)+v(outn) v(ip)+v(in) v(en) v(xvco.chanp) v(xvco.vtf) i(vmvco) i(vmdiv) v(fast)
echo osc: start run done
.endc
.end
