Model fit: oscillator frequency against band and tune voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/vco.spice
.include ../cells/vco_wires.spice
.include ../cells/coil.spice
.include ../cells/div2.spice
.param vdd=1.8
.param stop=600n tstep=8p
.param temp_count=3 temp_0=-40 temp_1=27 temp_2=125 temp_3=27

* The script adds the tune source (tune_drive) and the band bit sources (drive0 to drive4) as PWL lists,
* one segment for each point, so that a band step needs no new start of the tank.

vdd vdd 0 {vdd}
rtune tune_drive vtune 100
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
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd 0 vco
xwires outp outn 0 vco_wires
xcoil outp outn 0 coil
xdiv outp outn ip in qp qn ib_div vdd 0 div2

* cml2cmos input and 20 um of wire on ip and in, the same dummy on qp and qn
cip ip 0 12f
cin in 0 12f
cqp qp 0 12f
cqn qn 0 12f

* Nudge the tank off its balance point, because a noiseless run would stay there
.nodeset v(outp)={0.56*vdd} v(outn)={0.52*vdd}

.options method=trap
.csparam temp_count={temp_count}
.csparam temp_0={temp_0}
.csparam temp_1={temp_1}
.csparam temp_2={temp_2}
.csparam temp_3={temp_3}
.csparam stop={stop}
.csparam tstep={tstep}

.control
set num_threads=1
set wr_singlescale
compose temps values $&temp_0 $&temp_1 $&temp_2 $&temp_3
let index = 0
while index < temp_count
  let celsius = temps[index]
  option temp = $&celsius
  tran $&tstep $&stop
  wrdata osc_$&index v(outp)-v(outn) v(ip)-v(in)
  echo fit_osc: temperature $&celsius done
  setplot const
  let index = index + 1
end
.endc
.end
