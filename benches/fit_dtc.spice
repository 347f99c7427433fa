Model fit: converter delay against code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/dtc.spice
.include ../cells/bbpd.spice
.include ../cells/pfd.spice
.param vdd=1.8
.param edge_at=2.5n period=6n stop=12n

* Power up from zero instead of solving an operating point, because the latches in the converter and
* the sampler can leave the solver on a mid-rail non-solution at ss.
vdd vdd 0 {vdd}
vramp vbench 0 pwl(0 0 1n {vdd})

* kit inverter for the input edge
.subckt fit_inverter a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fit_inverter

* MMD-like edges through two inverters, reference held low. The first edge after power-up finds the
* converter's hold timer in no settled state, so only the second is measured.
vedge edge_src 0 pulse(0 {vdd} {edge_at} 20p 20p 2.5n {period})
xe1 edge_src edge_b vbench 0 fit_inverter
xe2 edge_b in vbench 0 fit_inverter
vref ref 0 0

* code through a logic driver resistance
vd0 drive0 0 0
vd1 drive1 0 0
vd2 drive2 0 0
vd3 drive3 0 0
vd4 drive4 0 0
vd5 drive5 0 0
vd6 drive6 0 0
vd7 drive7 0 0
rd0 drive0 d0 1k
rd1 drive1 d1 1k
rd2 drive2 d2 1k
rd3 drive3 d3 1k
rd4 drive4 d4 1k
rd5 drive5 d5 1k
rd6 drive6 d6 1k
rd7 drive7 d7 1k
vbyp byp 0 0

* converter loaded by the sampler, the detector and a logic input
xdtc in out d0 d1 d2 d3 d4 d5 d6 d7 byp vbench 0 dtc
xbbpd ref out 0 0 0 0 0 q vbench 0 bbpd
xpfd ref out up upb dn dnb vbench 0 pfd
clogic out 0 5f
* wire load
croute out 0 10f

* ramp holds for the noise run, open in the transient
vlaunch launch_hold 0 {vdd}
rlaunch launch_hold xdtc.launch 1e12 noisy=0
vramphold ramp_hold 0 {vdd/2} ac 1
rramphold ramp_hold xdtc.ramp 1e12 noisy=0

.options method=trap
.csparam vdd={vdd}
.csparam stop={stop}
.csparam edge_at={edge_at}
.csparam period={period}

.control
set num_threads=1
set wr_singlescale
let half = vdd / 2
let second = edge_at + 0.55 * period
compose codes values 0 1 2 4 8 16 32 64 128 255 170 85
let index = 0
while index < 12
  let code = codes[index]
  let bit = 0
  while bit < 8
    let level = vdd * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  tran 10p $&stop 0 10p uic
  meas tran t_in when v(in)=$&half rise=1 from=$&second
  meas tran t_out when v(out)=$&half rise=1 from=$&second
  let delay = t_out - t_in
  echo fitdata dtc $&code $&delay
  setplot const
  let index = index + 1
end

* ramp current at half the supply and its noise into 100 ohm, mid code, launch held high
let bit = 0
while bit < 7
  alter vd$&bit dc = 0
  let bit = bit + 1
end
alter vd7 dc = $&vdd
alter rlaunch = 1m
alter rramphold = 1m
op
let ramp_current = -i(vramphold)
echo fitdata ramp_current $&ramp_current
alter rramphold = 100
noise v(xdtc.ramp) vramphold dec 5 1e3 1e10
setplot previous
wrdata dtc_noise onoise_spectrum
setplot const
echo fit_dtc: done
.endc
.end
