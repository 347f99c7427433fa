meitune loop tank run: the oscillator's settled state for the transistor run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.include ../cells/cml2cmos.spice
.param vdd=1.8

* Band and tune voltage of the transistor run, run length, and the last stretch that is kept. The
* tank starts in some 100 ns and the switch nodes of the bank bits that are off recover for about
* 150 ns after that, so the run goes on well past both. 8 ps is the fit's step.
.param band=12 vtune_start=0.9
.param stop=400n keep=4n tstep=8p

vdd vdd 0 {vdd}
vtune vtune 0 {vtune_start}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}

* enables held, fast low, as in the top after band search
ven en 0 {vdd}
vfast fast 0 0

* bias cell, its other outputs loaded by their own mirror inputs
xbias en ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* oscillator with its wiring, coil, divider and buffer, named and loaded as in cells/meitune.spice
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd 0 vco
xwires outp outn 0 vco_wires
xcoil outp outn 0 coil
xdiv2 outp outn ip in qp qn ib_div vdd 0 div2
xbuf ip in clk clk_out vdd 0 cml2cmos
cqp qp 0 2f
cqn qn 0 2f
* the MMD's clock input and the bench's output load
cclk clk 0 5f
cload clk_out 0 100f

* Offer the operating point an unbalanced tank, as the fit's deck does, so that the swing grows at once
.nodeset v(outp)={0.56*vdd} v(outn)={0.52*vdd}

.options method=trap
.csparam stop={stop}
.csparam start={stop-keep}
.csparam tstep={tstep}

* Every node over the last stretch; the bench takes them where the coil's current last passes zero
* with the swing positive, as the transistor run's initial conditions
.control
set num_threads=1
set filetype=ascii
tran $&tstep $&stop $&start
write tank.raw
quit
.endc
.end
