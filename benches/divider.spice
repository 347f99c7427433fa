Divider and converter bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cml2cmos.spice
.include ../cells/div23.spice
* For a run by hand, replace $ROOT with the project root
.include $ROOT/cells/mmd.spice

.param tclk=833.33p tfast=666.67p swing=0.25 pdelay=2.4n
.param rload=1k

* Kit inverter for clock edges and p bits
.subckt bench_inv a y vdd vss wn=1 wp=2
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inv

* Supplies, one for each measured block
Vsrc vdd 0 {vdd}
Vconv vdd_conv 0 {vdd}
Vmmd vdd_mmd 0 {vdd}
Vfast vdd_fast 0 {vdd}

* CML-like source
* Each side swings 0.25 V below vdd behind 1 kohm and 10 fF, which is 0.5 V
* differential peak to peak, the low end of what the div2 delivers.
Vcp sp 0 pulse({vdd} {vdd-swing} 0 150p 150p {tclk/2-150p} {tclk})
Vcn sn 0 pulse({vdd-swing} {vdd} 0 150p 150p {tclk/2-150p} {tclk})
Rp sp inp {rload}
Rn sn inn {rload}
Cp inp 0 10f
Cn inn 0 10f

* Converter and divider under test
Xconv inp inn clk clkout vdd_conv 0 cml2cmos
Cpin clkout 0 100f
Xmmd clk p0 p1 p2 div vdd_mmd 0 mmd

* DTC input as load, 20 fF of gate and 50 um of route
Xdtc div dtc_in vdd 0 bench_inv wn=2.5 wp=5
Cdiv div 0 5f

* Modulus counter clocked by div
* The flops' clock delay places the p bits about 2.5 ns after the div edge,
* counted through the bridge and the inverter pair.
Adiv [div] [div_d] adc_in
Aq0 q0_n div_d null null q0 nq0 dff_p
Aq1 q1_n div_d null null q1 nq1 dff_p
Aq2 q2_n div_d null null q2 nq2 dff_p
Ai0 q0 q0_n inv_fast
Ax1 [q1 q0] q1_n xor_fast
Aa1 [q1 q0] c01 and_fast
Ax2 [q2 c01] q2_n xor_fast
Adac [q0 q1 q2] [pd0 pd1 pd2] dac_out
Xb0 pd0 pi0 vdd 0 bench_inv
Xb1 pd1 pi1 vdd 0 bench_inv
Xb2 pd2 pi2 vdd 0 bench_inv
Xc0 pi0 p0 vdd 0 bench_inv
Xc1 pi1 p1 vdd 0 bench_inv
Xc2 pi2 p2 vdd 0 bench_inv

* Fast clock for the divider alone
Vfclk fck0 0 pulse(0 {vdd} 0 40p 40p {tfast/2-40p} {tfast})
Xf1 fck0 fck1 vdd 0 bench_inv wn=2 wp=4
Xf2 fck1 fclk vdd 0 bench_inv wn=2 wp=4
Xfast fclk f0 f1 f2 fdiv vdd_fast 0 mmd
Xfdtc fdiv fdtc_in vdd 0 bench_inv wn=2.5 wp=5
Cfdiv fdiv 0 5f

* Modulus counter of the fast divider
Afdiv [fdiv] [fdiv_d] adc_in
Ag0 g0_n fdiv_d null null g0 ng0 dff_p
Ag1 g1_n fdiv_d null null g1 ng1 dff_p
Ag2 g2_n fdiv_d null null g2 ng2 dff_p
Ai1 g0 g0_n inv_fast
Ay1 [g1 g0] g1_n xor_fast
Ab1 [g1 g0] h01 and_fast
Ay2 [g2 h01] g2_n xor_fast
Afdac [g0 g1 g2] [fd0 fd1 fd2] dac_out
Xe0 fd0 fi0 vdd 0 bench_inv
Xe1 fd1 fi1 vdd 0 bench_inv
Xe2 fd2 fi2 vdd 0 bench_inv
Xg0 fi0 f0 vdd 0 bench_inv
Xg1 fi1 f1 vdd 0 bench_inv
Xg2 fi2 f2 vdd 0 bench_inv

* Bridge and gate models with the delays set
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)
.model dff_p d_dff(clk_delay={pdelay} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model inv_fast d_inverter(rise_delay=1p fall_delay=1p)
.model xor_fast d_xor(rise_delay=1p fall_delay=1p)
.model and_fast d_and(rise_delay=1p fall_delay=1p)

.csparam vhalf={vdd/2}
.csparam tclk={tclk}
.csparam tfast={tfast}

.control
set num_threads=1
option method=trap
echo "divider: transient, 1.2 GHz through the converter and 1.5 GHz on the divider alone"

* Start from zero with uic
* The dynamic TSPC nodes leave the operating point unsolved at ff, 1.71 V and
* 125 C, where ngspice then stalls, so the run starts without one.
tran 13p 260n 0 13p uic

* Measure duty cycle of clk and clkout over 20 cycles
echo "divider: duty cycle"
let worst = 50
let duty_clk = 50
let duty_out = 50
let side = 0
while side lt 2
  let t0 = 100n
  let k = 0
  while k lt 20
    if side eq 0
      meas tran tr when v(clk)=$&vhalf rise=1 td=$&t0
      meas tran tf when v(clk)=$&vhalf fall=1 td=$&tr
      meas tran tn when v(clk)=$&vhalf rise=1 td=$&tf
    else
      meas tran tr when v(clkout)=$&vhalf rise=1 td=$&t0
      meas tran tf when v(clkout)=$&vhalf fall=1 td=$&tr
      meas tran tn when v(clkout)=$&vhalf rise=1 td=$&tf
    end
    let duty = 100 * (tf - tr) / (tn - tr)
    if abs(duty - 50) gt abs(worst - 50)
      let worst = duty
    end
    if side eq 0
      if abs(duty - 50) gt abs(duty_clk - 50)
        let duty_clk = duty
      end
    else
      if abs(duty - 50) gt abs(duty_out - 50)
        let duty_out = duty
      end
    end
    let t0 = tn - 10p
    let k = k + 1
  end
  let side = side + 1
end

* Check every cycle against the p bits applied after its first edge
* Each cycle must match the modulus that the counter set 2.5 ns after the edge
* that starts it, which is read 4 ns after that edge.
echo "divider: cycle lengths at 1.2 GHz"
let errors = 0
let t0 = 25n
let k = 0
let hmin = 1
let hmax = 0
let dmin = 1
let dmax = 0
meas tran ta when v(div)=$&vhalf rise=1 td=$&t0
while k lt 22
  let tnext = ta + 200p
  meas tran tb when v(div)=$&vhalf rise=1 td=$&tnext
  meas tran tfall when v(div)=$&vhalf fall=1 td=$&ta
  meas tran tp when v(p0)=$&vhalf cross=1 td=$&ta
  let tsample = ta + 4n
  meas tran b0 find v(p0) at=$&tsample
  meas tran b1 find v(p1) at=$&tsample
  meas tran b2 find v(p2) at=$&tsample
  let expected = 8 + (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf)
  let cycles = (tb - ta) / tclk
  if abs(cycles - expected) gt 0.25
    let errors = errors + 1
    echo "divider: cycle $&k measured $&cycles expected $&expected"
  end
  let high = tfall - ta
  if high lt hmin
    let hmin = high
  end
  if high gt hmax
    let hmax = high
  end
  let delay = tp - ta
  if delay lt dmin
    let dmin = delay
  end
  if delay gt dmax
    let dmax = delay
  end
  let ta = tb
  let k = k + 1
end

* Same check on the divider alone at 1.5 GHz
echo "divider: cycle lengths at 1.5 GHz"
let fast_errors = 0
let t0 = 25n
let k = 0
meas tran ta when v(fdiv)=$&vhalf rise=1 td=$&t0
while k lt 28
  let tnext = ta + 200p
  meas tran tb when v(fdiv)=$&vhalf rise=1 td=$&tnext
  let tsample = ta + 3.5n
  meas tran b0 find v(f0) at=$&tsample
  meas tran b1 find v(f1) at=$&tsample
  meas tran b2 find v(f2) at=$&tsample
  let expected = 8 + (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf)
  let cycles = (tb - ta) / tfast
  if abs(cycles - expected) gt 0.25
    let fast_errors = fast_errors + 1
    echo "divider: fast cycle $&k measured $&cycles expected $&expected"
  end
  let ta = tb
  let k = k + 1
end

* Supply currents after start-up
meas tran i_conv avg i(Vconv) from=60n to=260n
meas tran i_div avg i(Vmmd) from=60n to=260n
meas tran i_fast avg i(Vfast) from=60n to=260n

* Report figures
let duty_pct = worst
let duty_clk_pct = duty_clk
let duty_clkout_pct = duty_out
let modulus_errors = errors
let modulus_errors_1g5 = fast_errors
let div_high_min_ns = hmin * 1e9
let div_high_max_ns = hmax * 1e9
let p_delay_min_ns = dmin * 1e9
let p_delay_max_ns = dmax * 1e9
let i_cml2cmos_ma = -1e3 * i_conv
let i_mmd_ma = -1e3 * i_div
let i_mmd_1g5_ma = -1e3 * i_fast
let i_ma = i_cml2cmos_ma + i_mmd_ma
echo "duty_pct = $&duty_pct"
echo "duty_clk_pct = $&duty_clk_pct"
echo "duty_clkout_pct = $&duty_clkout_pct"
echo "modulus_errors = $&modulus_errors"
echo "modulus_errors_1g5 = $&modulus_errors_1g5"
echo "div_high_min_ns = $&div_high_min_ns"
echo "div_high_max_ns = $&div_high_max_ns"
echo "p_delay_min_ns = $&p_delay_min_ns"
echo "p_delay_max_ns = $&p_delay_max_ns"
echo "i_cml2cmos_ma = $&i_cml2cmos_ma"
echo "i_mmd_ma = $&i_mmd_ma"
echo "i_mmd_1g5_ma = $&i_mmd_1g5_ma"
echo "i_ma = $&i_ma"
.endc

.end
