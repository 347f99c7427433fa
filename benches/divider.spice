Divider and converter bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/div2.spice
.include ../cells/cml2cmos.spice
.include ../cells/div23.spice
* For a run by hand, replace $ROOT with the project root
.include $ROOT/cells/mmd.spice

.param tclk=833.33p swing=0.25 pdelay=2.4n
.param rload=1k
.param f_top=3.0g f_bottom=1.8g tank_cm=0.94 amp_top=0.4 amp_bottom=0.25 rtank=100

* Kit inverter for p bits and the DTC input load
.subckt bench_inv a y vdd vss wn=1 wp=2
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inv

* Supplies, one for each measured block
Vsrc vdd 0 {vdd}
Vconv vdd_conv 0 {vdd}
Vmmd vdd_mmd 0 {vdd}
Vtop vdd_top 0 {vdd}
Vbottom vdd_bottom 0 {vdd}

* Bias cell, enabled from the start
* ib_div feeds the div2 at the bank top and ib_buf, an equal mirror, the one at the bottom.
Ren vdd en_bias 1k
Xbias en_bias ib_vco ib_cp ib_div ib_buf ib_sns vdd 0 bias
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsns ib_sns ib_sns 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* CML-like source
* Each side swings 0.25 V below vdd behind 1 kohm and 10 fF, which is 0.5 V
* differential peak to peak, the low end of what the div2 delivers.
Vcp sp 0 pulse({vdd} {vdd-swing} 0 150p 150p {tclk/2-150p} {tclk})
Vcn sn 0 pulse({vdd-swing} {vdd} 0 150p 150p {tclk/2-150p} {tclk})
Rp sp inp {rload}
Rn sn inn {rload}
Cp inp 0 10f
Cn inn 0 10f

* Converter and divider under test at 1.2 GHz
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

* Tank-like drive at the top and bottom of the bank
* Each side is a sine about the tank common mode behind the coil's loss and the tank wiring. The
* amplitudes are below the tank swing at each end of the bank, which is least in band 31 at 0.35 V.
Btop_p top_ps 0 v={tank_cm+amp_top*sin(2*pi*f_top*time)}
Btop_n top_ns 0 v={tank_cm-amp_top*sin(2*pi*f_top*time)}
Rtop_p top_ps top_p {rtank}
Rtop_n top_ns top_n {rtank}
Ctop_p top_p 0 150f
Ctop_n top_n 0 150f
Bbot_p bot_ps 0 v={tank_cm+amp_bottom*sin(2*pi*f_bottom*time)}
Bbot_n bot_ns 0 v={tank_cm-amp_bottom*sin(2*pi*f_bottom*time)}
Rbot_p bot_ps bot_p {rtank}
Rbot_n bot_ns bot_n {rtank}
Cbot_p bot_p 0 150f
Cbot_n bot_n 0 150f

* Divide by two at the bank top, into the converter and the divider at every modulus
Xtop top_p top_n tip tin tqp tqn ib_div vdd_top 0 div2
Ctqp tqp 0 2f
Ctqn tqn 0 2f
Xtconv tip tin fclk fout vdd 0 cml2cmos
Cfpin fout 0 100f
Xfast fclk f0 f1 f2 fdiv vdd_mmd 0 mmd
Xfdtc fdiv fdtc_in vdd 0 bench_inv wn=2.5 wp=5
Cfdiv fdiv 0 5f

* Modulus counter of the divider at the bank top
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

* Divide by two at the bank bottom, into the converter and the divider at modulus 8
Xbot bot_p bot_n bip bin bqp bqn ib_buf vdd_bottom 0 div2
Cbqp bqp 0 2f
Cbqn bqn 0 2f
Xbconv bip bin sclk sout vdd 0 cml2cmos
Csout sout 0 100f
Xslow sclk 0 0 0 sdiv vdd 0 mmd
Xsdtc sdiv sdtc_in vdd 0 bench_inv wn=2.5 wp=5
Csdiv sdiv 0 5f

* Bridge and gate models with the delays set
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)
.model dff_p d_dff(clk_delay={pdelay} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model inv_fast d_inverter(rise_delay=1p fall_delay=1p)
.model xor_fast d_xor(rise_delay=1p fall_delay=1p)
.model and_fast d_and(rise_delay=1p fall_delay=1p)

.csparam vhalf={vdd/2}
.csparam tclk={tclk}
.csparam ttop={2/f_top}
.csparam tbottom={2/f_bottom}

.control
set num_threads=1
option method=trap
echo "divider: transient, 1.2 GHz into the converter, 3.0 and 1.8 GHz into div2"

* Start from zero with uic
* The dynamic TSPC nodes leave the operating point unsolved at ff, 1.71 V and
* 125 C, where ngspice then stalls, so the run starts without one.
tran 6.5p 125n 0 6.5p uic

* Measure duty cycle of clk and clkout over 20 cycles
echo "divider: duty cycle"
let worst = 50
let duty_clk = 50
let duty_out = 50
let side = 0
while side lt 2
  let t0 = 40n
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

* Check every cycle against the p bits applied after its first edge, and time div to m1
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
let lmin = 1
let lmax = 0
meas tran ta when v(div)=$&vhalf rise=1 td=$&t0
while k lt 8
  let tnext = ta + 200p
  meas tran tb when v(div)=$&vhalf rise=1 td=$&tnext
  meas tran tfall when v(div)=$&vhalf fall=1 td=$&ta
  meas tran tp when v(p0)=$&vhalf cross=1 td=$&ta
  meas tran tm when v(xmmd.m1)=$&vhalf rise=1 td=$&ta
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
  let load = tm - ta
  if load lt lmin
    let lmin = load
  end
  if load gt lmax
    let lmax = load
  end
  let ta = tb
  let k = k + 1
end

* Check div2 and the divider at the bank top, every modulus once
* The clock period is taken from the converter output, so a div2 that stops dividing or runs on
* its own shows as a period that is not two input periods.
echo "divider: bank top, 3.0 GHz into div2"
meas tran ftop_a when v(fclk)=$&vhalf rise=1 td=40n
meas tran ftop_b when v(fclk)=$&vhalf rise=41 td=40n
let top_ratio = (ftop_b - ftop_a) / 40 / ttop
let top_errors = 0
let t0 = 40n
let k = 0
meas tran ta when v(fdiv)=$&vhalf rise=1 td=$&t0
while k lt 8
  let tnext = ta + 200p
  meas tran tb when v(fdiv)=$&vhalf rise=1 td=$&tnext
  let tsample = ta + 3.5n
  meas tran b0 find v(f0) at=$&tsample
  meas tran b1 find v(f1) at=$&tsample
  meas tran b2 find v(f2) at=$&tsample
  let expected = 8 + (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf)
  let cycles = (tb - ta) / ttop
  if abs(cycles - expected) gt 0.25
    let top_errors = top_errors + 1
    echo "divider: bank top cycle $&k measured $&cycles expected $&expected"
  end
  let ta = tb
  let k = k + 1
end

* Check div2 and the divider at modulus 8 at the bank bottom
echo "divider: bank bottom, 1.8 GHz into div2"
meas tran fbot_a when v(sclk)=$&vhalf rise=1 td=40n
meas tran fbot_b when v(sclk)=$&vhalf rise=41 td=40n
let bottom_ratio = (fbot_b - fbot_a) / 40 / tbottom
meas tran sdiv_a when v(sdiv)=$&vhalf rise=1 td=40n
meas tran sdiv_b when v(sdiv)=$&vhalf rise=7 td=40n
let bottom_modulus = (sdiv_b - sdiv_a) / 6 / tbottom

* Count a period more than 5 % off as a failure
let div2_errors = 0
if abs(top_ratio - 1) gt 0.05
  let div2_errors = div2_errors + 1
end
if abs(bottom_ratio - 1) gt 0.05
  let div2_errors = div2_errors + 1
end
if abs(bottom_modulus - 8) gt 0.1
  let top_errors = top_errors + 1
end

* Supply currents after start-up
meas tran i_conv avg i(Vconv) from=40n to=125n
meas tran i_div avg i(Vmmd) from=40n to=125n
meas tran i_top avg i(Vtop) from=40n to=125n
meas tran i_bottom avg i(Vbottom) from=40n to=125n

* Report figures
let duty_pct = worst
let duty_clk_pct = duty_clk
let duty_clkout_pct = duty_out
let modulus_errors = errors
let modulus_errors_top = top_errors
let div_high_min_ns = hmin * 1e9
let div_high_max_ns = hmax * 1e9
let p_delay_min_ns = dmin * 1e9
let p_delay_max_ns = dmax * 1e9
let div_to_m1_min_ns = lmin * 1e9
let div_to_m1_max_ns = lmax * 1e9
let i_cml2cmos_ma = -1e3 * i_conv
let i_mmd_ma = -1e3 * i_div
let i_div2_top_ma = -1e3 * i_top
let i_div2_bottom_ma = -1e3 * i_bottom
let i_ma = i_cml2cmos_ma + i_mmd_ma
let all_errors = div2_errors + errors + top_errors
echo "wrong_cycles = $&all_errors"
echo "duty_pct = $&duty_pct"
echo "duty_clk_pct = $&duty_clk_pct"
echo "duty_clkout_pct = $&duty_clkout_pct"
echo "modulus_errors = $&modulus_errors"
echo "modulus_errors_top = $&modulus_errors_top"
echo "div2_errors = $&div2_errors"
echo "div2_top_ratio = $&top_ratio"
echo "div2_bottom_ratio = $&bottom_ratio"
echo "bottom_modulus = $&bottom_modulus"
echo "div_high_min_ns = $&div_high_min_ns"
echo "div_high_max_ns = $&div_high_max_ns"
echo "p_delay_min_ns = $&p_delay_min_ns"
echo "p_delay_max_ns = $&p_delay_max_ns"
echo "div_to_m1_min_ns = $&div_to_m1_min_ns"
echo "div_to_m1_max_ns = $&div_to_m1_max_ns"
echo "i_cml2cmos_ma = $&i_cml2cmos_ma"
echo "i_mmd_ma = $&i_mmd_ma"
echo "i_div2_top_ma = $&i_div2_top_ma"
echo "i_div2_bottom_ma = $&i_div2_bottom_ma"
echo "i_ma = $&i_ma"
.endc

.end
