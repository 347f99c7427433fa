* pump bench oscillator gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8 band=15 tune=0.9

* supply and bias cell
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMl1 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band and tune
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*floor(band/16)}
vfast fast 0 0
vtune vtune 0 {tune}

* oscillator, tank wiring, coil and divider load
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd 0 vco
xwires outp outn 0 vco_wires
xcoil outp outn 0 coil
xdiv outp outn ip in qp qn ib_div vdd 0 div2
cip ip 0 20f
cin in 0 20f

* Start from the biased operating point with a small kick on the tank. The coil is a short in
* the operating point, and a kick of some 100 mV drives amperes through it and stalls the run.
.ic v(outp)={vdd/2+0.01} v(outn)={vdd/2-0.01}

.control
set num_threads=1
echo pump: oscillator frequency
tran 8p 50n 25n 8p
let tank = v(outp) - v(outn)
meas tran start when tank=0 rise=1 from=25n
meas tran stop when tank=0 rise=51 from=25n
let vco_hz = 50 / (stop - start)
print vco_hz
.endc
.end
