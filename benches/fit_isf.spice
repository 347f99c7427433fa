Model fit: oscillator impulse sensitivity and noise sources
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8
.param band=12 tune=0.9 tstep=2p stop=80n phases=8 sources=1
.param supply_step=0 supply_up=1 supply_down=2
.param hold_r=1e12 hold_p=0.9 hold_n=0.9 coil_r=1m tune_hold_r=1e12 bias_hold_r=1e12 bias_hold=1.6
.param string_test=0 string_p_r=1e15 string_n_r=1e15 kelvin=300.15

* The script adds the charge kicks as a current source from outn to outp (kick), and the common-mode
* steps as current pulses into both channel nodes (channelp, channeln).

* supply, with a step up and back for the supply gain
vdd vdd 0 dc {vdd} ac 0 pwl(0 {vdd} {supply_up} {vdd} {supply_up+50p} {vdd+supply_step}
+ {supply_down} {vdd+supply_step} {supply_down+50p} {vdd})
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

* channel common mode, (chanp + chann) / 2, read inside the oscillator
echanp channel_half 0 xvco.chanp 0 0.5
echann channel channel_half xvco.chann 0 0.5

* channel string noise
* The body of res_xhigh_po is a resistor whose value depends on its voltage, and ngspice's noise
* analysis takes such a resistor as noiseless. Where the check below finds the strings from chanbias
* to the channels noiseless, each gets its thermal noise back from a resistor of its measured value
* beside a noiseless negative twin, which cancel in every other analysis.
rstringp xvco.chanbias xvco.chanp {string_p_r}
rstringp_twin xvco.chanbias xvco.chanp {-string_p_r} noisy=0
rstringn xvco.chanbias xvco.chann {string_n_r}
rstringn_twin xvco.chanbias xvco.chann {-string_n_r} noisy=0
istringp 0 xvco.chanp dc 0 ac {string_test}
istringn 0 xvco.chann dc 0 ac {string_test}

* tune line and channel bias holds, open unless a step or a channel run asks for them
vholdtune holdtune 0 {tune}
rholdtune holdtune xvco.vtf {tune_hold_r} noisy=0
vholdbias holdbias 0 {bias_hold}
rholdbias holdbias xvco.chanbias {bias_hold_r} noisy=0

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
.csparam kelvin={kelvin}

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

* Hold the tune line for the common-mode and supply steps, so that the varactor gates return within a
* nanosecond after each. 100 Ohm leaves them as free at the carrier as the tune line does.
alterparam tune_hold_r = 100
reset
tran $&tstep $&stop
wrdata isf v(outp)-v(outn) v(channel) v(vdd)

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

* Measure each channel string by a current into its end at 10 Hz
alterparam hold_r = 1
alterparam coil_r = 1e12
alterparam tune_hold_r = 1
alterparam string_test = 1
reset
op
let bias_volts = v(xvco.chanbias)
alterparam bias_hold = $&bias_volts
ac lin 1 10 10
let string_p_ohm = real(v(xvco.chanp) - v(xvco.chanbias))
let string_n_ohm = real(v(xvco.chann) - v(xvco.chanbias))
print string_p_ohm string_n_ohm
set string_p = $&string_p_ohm
set string_n = $&string_n_ohm
setplot const

* Check that the noise analysis counts the strings: with chanbias held, the channel common mode at
* 10 Hz is their thermal noise alone
alterparam string_test = 0
alterparam bias_hold_r = 1
reset
noise v(channel) vholdp lin 2 10 11
setplot previous
let string_noise_ratio = onoise_spectrum[0]^2 / (4 * 1.380649e-23 * kelvin * $string_p * $string_n / ($string_p + $string_n))
print string_noise_ratio
if string_noise_ratio < 0.5
  alterparam string_p_r = $string_p
  alterparam string_n_r = $string_n
end
setplot const
reset
noise v(channel) vholdp lin 2 10 11
setplot previous
let string_noise_added = onoise_spectrum[0]^2 / (4 * 1.380649e-23 * kelvin * $string_p * $string_n / ($string_p + $string_n))
print string_noise_added
setplot const
alterparam bias_hold_r = 1e12
alterparam tune_hold_r = 1e12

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

* channel common mode at each bias point
* The tune line is held here, because its own noise reaches the channels through the varactor gates
* and is already counted through the tune gain.
alterparam tune_hold_r = 1
let phase = 0
while phase < phases
  let volts_p = tran1.held_p[phase]
  let volts_n = tran1.held_n[phase]
  alterparam hold_p = $&volts_p
  alterparam hold_n = $&volts_n
  reset
  noise v(channel) vholdp dec 10 1e3 1e8
  setplot previous
  wrdata channel_$&phase onoise_spectrum
  setplot const
  let phase = phase + 1
end
echo fit_isf: done
.endc
.end
