Passive tank admittance of the drawn core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.param vdd=1.8
.param cm=0.9 frequency=2.4e9
.param band_0=0 band_1=16 band_2=31 tune_0=0.35 tune_1=1.45

* The core is the extracted vco netlist without its cross-coupled pairs, which benches/vco_rc.py includes
* after these cells. The tank then shows its own loss, without the pairs' gain.

* Set by the control block for each point
.param band=0 tune=0.35

* supplies
vdd vdd 0 {vdd}
vtune vtune 0 {tune}

* band bits
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}

* core held off, bias on
ven en 0 0
vfast fast 0 0
vbias en_bias 0 {vdd}
xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd 0 vco

* tank nodes held at the common mode and driven one at a time
vp outp 0 dc {cm} ac 1
vn outn 0 dc {cm} ac 0

.options klu
.csparam frequency={frequency}
.csparam band_0={band_0}
.csparam band_1={band_1}
.csparam band_2={band_2}
.csparam tune_0={tune_0}
.csparam tune_1={tune_1}

.control
set num_threads=1
set wr_singlescale

* bands 0 to 2 in turn, each at both tune ends
let point = 0
while point lt 6
  let band = band_0
  if point ge 2
    let band = band_1
  end
  if point ge 4
    let band = band_2
  end
  let tune = tune_0
  if point - 2 * floor(point / 2) eq 1
    let tune = tune_1
  end
  alterparam band = $&band
  alterparam tune = $&tune
  reset
  set point_name = "$&point"

  * drive outp, then outn
  alter vp ac = 1
  alter vn ac = 0
  ac lin 1 $&frequency $&frequency
  wrdata tank{$point_name}_p.txt i(vp) i(vn)
  alter vp ac = 0
  alter vn ac = 1
  ac lin 1 $&frequency $&frequency
  wrdata tank{$point_name}_n.txt i(vp) i(vn)
  echo vco_rc: tank point band $&band tune $&tune V done
  setplot const
  let point = point + 1
end
.endc
.end
