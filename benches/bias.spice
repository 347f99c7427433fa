* bias start-up from enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.param vdd=1.8

* feed the supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* drive en through two inverters
ven en_in 0 pulse(0 {vdd} 200n 100p 100p 10u 20u)
XMd1 en_mid en_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2 en_mid en_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd3 en en_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd4 en en_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* place the bias
Xbias en ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias

* load each output with a consumer diode
vm_vco ib_vco d_vco 0
XMl1 d_vco d_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_cp ib_cp d_cp 0
XMl2 d_cp d_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_div ib_div d_div 0
XMl3 d_div d_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_buf ib_buf d_buf 0
XMl4 d_buf d_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_sns ib_sns d_sns 0
XMl5 d_sns d_sns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
echo bias: transient from enable
tran 0.2n 3u

* find the enable edge at the pin
let half = v(vdd)[0] / 2
meas tran t_en when v(en)=$&half rise=1

* average the settled currents
meas tran i_vco avg i(vm_vco) from=2.5u to=3u
meas tran i_cp avg i(vm_cp) from=2.5u to=3u
meas tran i_div avg i(vm_div) from=2.5u to=3u
meas tran i_buf avg i(vm_buf) from=2.5u to=3u
meas tran i_sns avg i(vm_sns) from=2.5u to=3u
meas tran i_sup avg i(vsup) from=2.5u to=3u

* measure leakage while disabled
meas tran off_vco max i(vm_vco) from=100n to=190n
meas tran off_cp max i(vm_cp) from=100n to=190n
meas tran off_div max i(vm_div) from=100n to=190n
meas tran off_buf max i(vm_buf) from=100n to=190n
meas tran off_sns max i(vm_sns) from=100n to=190n

* report in uA and nA
let ib_vco_ua = i_vco * 1e6
let ib_cp_ua = i_cp * 1e6
let ib_div_ua = i_div * 1e6
let ib_buf_ua = i_buf * 1e6
let ib_sns_ua = i_sns * 1e6
let idd_ua = -i_sup * 1e6
let off_na = vecmax(off_vco) * 1e9
if off_cp * 1e9 gt off_na
  let off_na = off_cp * 1e9
end
if off_div * 1e9 gt off_na
  let off_na = off_div * 1e9
end
if off_buf * 1e9 gt off_na
  let off_na = off_buf * 1e9
end
if off_sns * 1e9 gt off_na
  let off_na = off_sns * 1e9
end
print ib_vco_ua ib_cp_ua ib_div_ua ib_buf_ua ib_sns_ua idd_ua off_na

* Take the start as the last time any output is below 90 % of its final value. A block that never
* started has no final value to compare with, so no start time is printed below 5 uA.
let least = vecmin(i_vco)
if i_cp lt least
  let least = i_cp
end
if i_div lt least
  let least = i_div
end
if i_buf lt least
  let least = i_buf
end
if i_sns lt least
  let least = i_sns
end
if least gt 5e-6
  let late = (i(vm_vco) lt 0.9 * i_vco) or (i(vm_cp) lt 0.9 * i_cp) or (i(vm_div) lt 0.9 * i_div) or (i(vm_buf) lt 0.9 * i_buf) or (i(vm_sns) lt 0.9 * i_sns)
  let start_us = (vecmax(time * late) - t_en) * 1e6
  print start_us
else
  echo bias: outputs below 5 uA, no start time
end
.endc
.end
