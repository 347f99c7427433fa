* pump bench start from enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/cp.spice
.param vdd=1.8 code=5 up_on=1 dn_on=0 t_en=20n

.subckt pump_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_driver

* supply and bias cell, enabled from the start
vdd vdd 0 {vdd}
vbias bias_en 0 {vdd}
xbias bias_en ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMl1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl4 ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim code
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* one source held on
vup upin 0 {vdd*up_on}
vdn dnin 0 {vdd*dn_on}
xu1 upin upbx vdd 0 pump_driver
xu2 upbx upx vdd 0 pump_driver
xd1 dnin dnbx vdd 0 pump_driver
xd2 dnbx dnx vdd 0 pump_driver

* enable edge through two inverters
ven en_in 0 pulse(0 {vdd} {t_en} 100p 100p 1u 2u)
xe1 en_in en_mid vdd 0 pump_driver
xe2 en_mid en vdd 0 pump_driver

* pump with its output held
vpre preset 0 0
vout out 0 {vdd/2}
xcp upx upbx dnx dnbx out ib_cp en preset t0 t1 t2 t3 vdd 0 cp

.control
set num_threads=1
echo pump: start of the up source
tran 20p 100n
let half = v(vdd)[0] / 2
let iout = i(vout)
meas tran edge when v(en)=$&half rise=1
meas tran final avg iout from=80n to=100n
meas tran before max iout from=5n to=19n
let level = 0.9 * final
meas tran reach when iout=$&level rise=1
let enable_up_ns = (reach - edge) * 1e9
let off_up_na = abs(before) * 1e9
print enable_up_ns off_up_na
alterparam up_on=0
alterparam dn_on=1
reset
echo pump: start of the down sink
tran 20p 100n
let half = v(vdd)[0] / 2
let iout = -i(vout)
meas tran edge when v(en)=$&half rise=1
meas tran final avg iout from=80n to=100n
meas tran before max iout from=5n to=19n
let level = 0.9 * final
meas tran reach when iout=$&level rise=1
let enable_dn_ns = (reach - edge) * 1e9
let off_dn_na = abs(before) * 1e9
print enable_dn_ns off_dn_na
.endc
.end
