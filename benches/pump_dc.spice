* pump bench currents and sense threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/cp.spice
.include ../cells/sense.spice
.param vdd=1.8 code=5 up_on=0 dn_on=0

.subckt pump_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_driver

* supply and bias cell
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias

* load the other bias outputs with consumer diodes
XMl1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim code, shared by the pump and the sense cell
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* switch drivers, static levels
vup upin 0 {vdd*up_on}
vdn dnin 0 {vdd*dn_on}
xu1 upin upbx vdd 0 pump_driver
xu2 upbx upx vdd 0 pump_driver
xd1 dnin dnbx vdd 0 pump_driver
xd2 dnbx dnx vdd 0 pump_driver

* pump with its output held
vpre preset 0 0
vout out 0 {vdd/2}
xcp upx upbx dnx dnbx out ib_cp en preset t0 t1 t2 t3 vdd 0 cp

* sense cell
xsense ib_sns t0 t1 t2 t3 en hi vdd 0 sense

.control
set num_threads=1
echo pump: current sweeps at code 5
alterparam up_on=1
reset
dc vout 0.35 1.45 0.01
let iup = i(vout)
alterparam up_on=0
alterparam dn_on=1
reset
dc vout 0.35 1.45 0.01
let idn = -i(vout)
alterparam dn_on=0
reset
dc vout 0.35 1.45 0.01
let ileak = i(vout)
wrdata currents.txt dc1.iup dc2.idn dc3.ileak

* Step the code, with each source on alone at vdd/2. The sense cell sees the same code.
echo pump: currents and sense output at each code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  alterparam up_on=1
  alterparam dn_on=0
  reset
  op
  let up_a = i(vout)
  let hi_v = v(hi)
  let rep_v = v(vdd) - v(xsense.rep)
  set up_a = $&up_a
  set hi_v = $&hi_v
  set rep_v = $&rep_v
  alterparam up_on=0
  alterparam dn_on=1
  reset
  op
  let down_a = -i(vout)
  echo "code $code $up_a $&down_a $hi_v $rep_v"
end
.endc
.end
