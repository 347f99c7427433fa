Model fit: pump currents, sense thresholds and filter impedance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/cp.spice
.include ../cells/sense.spice
.include ../cells/lpf.spice
.include ../cells/cml2cmos.spice
.param vdd=1.8
.param temp_count=3 temp_0=-40 temp_1=27 temp_2=125 temp_3=27 corner_temp=27
.param enable_at=20n stop=200n

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
rbias en_drive en_bias 1k

* kit inverter for the enable edge
.subckt fit_inverter a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fit_inverter

* Two bias cells, each feeding one pump, so that one operating point gives the up source of one pump
* and the down sink of the other. Their other outputs are loaded by their own mirror inputs.
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 en_bias ib_vco2 ib_cp2 ib_div2 ib_buf2 ib_sns2 vdd 0 bias
XMvco2 ib_vco2 ib_vco2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiv2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf2 ib_buf2 ib_buf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsns2 ib_sns2 ib_sns2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* pump switches and trim through a logic driver resistance, outputs held by vout and vout2
vhigh high 0 {vdd}
vup up_drive 0 {vdd}
vupb upb_drive 0 0
vdn dn_drive 0 0
vdnb dnb_drive 0 {vdd}
rup up_drive up 1k
rupb upb_drive upb 1k
rdn dn_drive dn 1k
rdnb dnb_drive dnb 1k
rup2 0 up2 1k
rupb2 high upb2 1k
rdn2 high dn2 1k
rdnb2 0 dnb2 1k
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vpre preset 0 0
vencp encp_step 0 dc {vdd} pulse(0 {vdd} {enable_at} 100p 100p 1 2)
xencp1 encp_step encp_mid vdd 0 fit_inverter
xencp2 encp_mid en_cp vdd 0 fit_inverter
xcp up upb dn dnb out ib_cp en_cp preset t0 t1 t2 t3 vdd 0 cp
vout out_hold 0 {vdd/2} ac 1
rout out_hold out 1m noisy=0
xcp2 up2 upb2 dn2 dnb2 out2 ib_cp2 en_bias preset t0 t1 t2 t3 vdd 0 cp
vout2 out_hold2 0 {vdd/2} ac 1
rout2 out_hold2 out2 1m noisy=0

* sense at the same code as the pump, hi loaded by a logic input
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
xsense ib_sns s0 s1 s2 s3 en_bias hi vdd 0 sense
chi hi 0 5f

* loop filter alone, fed by a test current
ilpf 0 lpf_in dc 0 ac 1
vlpfb lpf_bias 0 {vdd/2}
rlpfb lpf_bias lpf_in 1e12 noisy=0
xlpf lpf_in 0 lpf

* output buffer at its self-biased point, inputs held at the div2 common mode
vcml cml_hold 0 {vdd-0.2} ac 1
rcmlp cml_hold cmlp 1k
rcmln cml_hold cmln 1k
xbuf cmlp cmln clk clk_out vdd 0 cml2cmos
cclk clk 0 25f
cclkout clk_out 0 100f

.options method=trap
.csparam vdd={vdd}
.csparam temp_count={temp_count}
.csparam temp_0={temp_0}
.csparam temp_1={temp_1}
.csparam temp_2={temp_2}
.csparam temp_3={temp_3}
.csparam corner_temp={corner_temp}
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
compose temps values $&temp_0 $&temp_1 $&temp_2 $&temp_3
let index = 0
while index < temp_count
  let celsius = temps[index]
  option temp = $&celsius
  let code = 0
  while code < 16
    let bit0 = vdd * (code - 2 * floor(code / 2))
    let bit1 = vdd * (floor(code / 2) - 2 * floor(code / 4))
    let bit2 = vdd * (floor(code / 4) - 2 * floor(code / 8))
    let bit3 = vdd * (floor(code / 8) - 2 * floor(code / 16))
    alter vt0 dc = $&bit0
    alter vt1 dc = $&bit1
    alter vt2 dc = $&bit2
    alter vt3 dc = $&bit3
    alter vs0 dc = $&bit0
    alter vs1 dc = $&bit1
    alter vs2 dc = $&bit2
    alter vs3 dc = $&bit3

    * up source of the first pump and down sink of the second
    op
    let current = i(vout)
    echo fitdata up $&celsius $&code $&current
    let current = -i(vout2)
    echo fitdata down $&celsius $&code $&current
    let level = v(hi)
    echo fitdata hi $&celsius $&code $&level
    let code = code + 1
  end

  * both off at code 5
  alter vt0 dc = $&vdd
  alter vt1 dc = 0
  alter vt2 dc = $&vdd
  alter vt3 dc = 0
  alter vup dc = 0
  alter vupb dc = $&vdd
  op
  let current = i(vout)
  echo fitdata leak $&celsius 5 $&current
  alter vup dc = $&vdd
  alter vupb dc = 0
  let index = index + 1
end

* remaining runs at the corner's own temperature, code 5
option temp = $&corner_temp

* filter impedance
ac dec 10 1e3 1e9
wrdata impedance v(lpf_in)

* pump noise into a noiseless 1 kohm, up source of the first pump and down sink of the second
alter rout = 1k
noise v(out) vout dec 5 1e3 1e9
setplot previous
wrdata noise_up onoise_spectrum
setplot const
alter rout = 1m
alter rout2 = 1k
noise v(out2) vout2 dec 5 1e3 1e9
setplot previous
wrdata noise_down onoise_spectrum
setplot const

* output buffer noise at its first stage
noise v(xbuf.ap) vcml dec 5 1e3 1e10
setplot previous
wrdata noise_buffer onoise_spectrum
setplot const

* enable transient of the up source
tran 100p $&stop
wrdata enable i(vout) v(en_cp)
echo fit_static: done
.endc
.end
