Model fit: oscillator impulse sensitivity and noise sources
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8
.param band=12 tune=0.9 tstep=2p stop=80n phases=8 sources=1
.param hold_r=1e12 hold_p=0.9 hold_n=0.9 coil_r=1m

* The script adds the charge kicks as a current source from outn to outp (kick).

vdd vdd 0 {vdd} ac 0
vtune tune_drive 0 {tune} ac 1
rtune tune_drive vtune 100 noisy=0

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

* bias cell, its other outputs loaded by their own mirror inputs
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* oscillator with its wiring, coil and divider
* The coil hangs on coil_r, which the noise runs open so that its loop current at low frequencies does
* not count as tank noise. Its own noise near the carrier comes from the second coil below.
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd 0 vco
xwires outp outn 0 vco_wires
rcoilp outp coilp {coil_r} noisy=0
rcoiln outn coiln {coil_r} noisy=0
xcoil coilp coiln 0 coil
xdiv outp outn ip in qp qn ib_div vdd 0 div2
cip ip 0 12f
cin in 0 12f
cqp qp 0 12f
cqn qn 0 12f

* tank holds for the noise runs, open in the transient
vholdp holdp 0 {hold_p} ac 1
vholdn holdn 0 {hold_n}
rholdp holdp outp {hold_r} noisy=0
rholdn holdn outn {hold_r} noisy=0

* second coil, held at both ends, for its noise near the carrier
vcoil coil_mid 0 0 ac 1
rcoilp2 coil_mid coil2p 1 noisy=0
rcoiln2 coil_mid coil2n 1 noisy=0
xcoil2 coil2p coil2n 0 coil

.nodeset v(outp)={0.56*vdd} v(outn)={0.52*vdd}

.options method=trap
.csparam stop={stop}
.csparam tstep={tstep}
.csparam phases={phases}
.csparam sources={sources}

.control
set num_threads=1
set wr_singlescale

* tune input impedance, from the drive through the 100 ohm source resistor
ac dec 10 1e5 1e9
wrdata tune_ac v(vtune)
setplot const

* Stop after the tune input where the noise sources are not wanted
if sources = 0
  echo fit_isf: done
  quit
end

tran $&tstep $&stop
wrdata isf v(outp)-v(outn)

* Take the bias points of the last cycle
let start = stop - 2e-9
meas tran first when v(outp)=v(outn) rise=1 from=$&start
meas tran second when v(outp)=v(outn) rise=2 from=$&start
let period = second - first
compose held_p values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose held_n values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let phase = 0
while phase < phases
  let at_time = first + period * phase / phases
  meas tran point_p find v(outp) at=$&at_time
  meas tran point_n find v(outn) at=$&at_time
  let held_p[phase] = point_p
  let held_n[phase] = point_n
  let phase = phase + 1
end
print held_p held_n
setplot const

* tank noise at each bias point, coil open
let phase = 0
while phase < phases
  let volts_p = tran1.held_p[phase]
  let volts_n = tran1.held_n[phase]
  alterparam hold_r = 1
  alterparam coil_r = 1e12
  alterparam hold_p = $&volts_p
  alterparam hold_n = $&volts_n
  reset
  noise v(outp,outn) vholdp dec 5 1e3 1e10
  setplot previous
  wrdata tank_$&phase onoise_spectrum
  setplot const
  let phase = phase + 1
end

* coil near the carrier, and the tune line at the first bias point
noise v(coil2p,coil2n) vcoil dec 5 1e3 1e10
setplot previous
wrdata coil onoise_spectrum
setplot const
noise v(xvco.vtf) vtune dec 5 1e3 1e10
setplot previous
wrdata tune onoise_spectrum
setplot const
echo fit_isf: done
.endc
.end
