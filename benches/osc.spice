Oscillator band sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8

* Point list. Each run visits bands band_first to band_last at up to three tune voltages.
.param band_first=0 band_last=31 band_step=1 tunes=3
.param tune_0=0.35 tune_1=0.9 tune_2=1.45
.param tstep=7p stop=9n

* Start state. cm_low and cm_high are the running tank common mode in bands 0 and 31. The varactor
* channels start above their rest level by dch and the varactor gates above the tune voltage by dvt,
* each given at bands 0 and 31 for every tune slot and interpolated in between.
.param cm_low=0.9 cm_high=0.9
.param dch_low_0=0 dch_low_1=0 dch_low_2=0 dch_high_0=0 dch_high_1=0 dch_high_2=0
.param dvt_low_0=0 dvt_low_1=0 dvt_low_2=0 dvt_high_0=0 dvt_high_1=0 dvt_high_2=0

* Set by the control block for each point
.param band=0 tune=0.9 cm=0.9 ch=0 vt=0.9

* supplies, split to measure each block
vdd vdd 0 {vdd}
vvco vdd vdd_vco 0
vdiv vdd vdd_div 0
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

* Kick the tank and the divider off their balance points, because a noiseless run stays there.
* The coil is a short in the operating point, so the 20 mV tank offset already starts 5 mA in it.
.ic v(outp)={cm+0.01} v(outn)={cm-0.01} v(ip)={vdd-0.1} v(in)={vdd-0.6}
.ic v(xvco.chanp)={ch} v(xvco.chann)={ch} v(xvco.vtf)={vt}

.options method=trap
.csparam vdd={vdd}
.csparam band_first={band_first}
.csparam band_last={band_last}
.csparam band_step={band_step}
.csparam tunes={tunes}
.csparam tune_0={tune_0}
.csparam tune_1={tune_1}
.csparam tune_2={tune_2}
.csparam tstep={tstep}
.csparam stop={stop}
.csparam cm_low={cm_low}
.csparam cm_high={cm_high}
.csparam dch_low_0={dch_low_0}
.csparam dch_low_1={dch_low_1}
.csparam dch_low_2={dch_low_2}
.csparam dch_high_0={dch_high_0}
.csparam dch_high_1={dch_high_1}
.csparam dch_high_2={dch_high_2}
.csparam dvt_low_0={dvt_low_0}
.csparam dvt_low_1={dvt_low_1}
.csparam dvt_low_2={dvt_low_2}
.csparam dvt_high_0={dvt_high_0}
.csparam dvt_high_1={dvt_high_1}
.csparam dvt_high_2={dvt_high_2}

.control
set num_threads=1
set wr_singlescale

* find the channel rest level
op
let rest = v(xvco.chanp)
set rest_v = "$&rest"
echo osc: channel rest level $rest_v V
setplot const
let rest = $rest_v

* run every point from its own start state
let band = band_first
while band le band_last
  let share = band / 31
  let slot = 0
  while slot lt tunes
    if slot eq 0
      let tune = tune_0
      let dch = dch_low_0 + (dch_high_0 - dch_low_0) * share
      let dvt = dvt_low_0 + (dvt_high_0 - dvt_low_0) * share
    end
    if slot eq 1
      let tune = tune_1
      let dch = dch_low_1 + (dch_high_1 - dch_low_1) * share
      let dvt = dvt_low_1 + (dvt_high_1 - dvt_low_1) * share
    end
    if slot eq 2
      let tune = tune_2
      let dch = dch_low_2 + (dch_high_2 - dch_low_2) * share
      let dvt = dvt_low_2 + (dvt_high_2 - dvt_low_2) * share
    end
    let cm = cm_low + (cm_high - cm_low) * share
    let ch = rest + dch
    let vt = tune + dvt
    alterparam band = $&band
    alterparam tune = $&tune
    alterparam cm = $&cm
    alterparam ch = $&ch
    alterparam vt = $&vt
    reset
    tran $&tstep $&stop
    set band_name = "$&band"
    set slot_name = "$&slot"
    wrdata point{$band_name}_{$slot_name}.txt v(outp)-v(outn) v(ip)-v(in) i(vvco) i(vdiv) v(outp)+v(outn) v(ip)+v(in) v(en) v(xvco.chanp) v(xvco.vtf) i(vmvco) i(vmdiv) v(fast)
    echo osc: point band $&band tune $&tune V done
    setplot const
    let slot = slot + 1
  end
  let band = band + band_step
end
.endc
.end
