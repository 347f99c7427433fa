Model fit: sampler trim and decision point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bbpd.spice
.param vdd=1.8
.param lead=0 first=2.5n period=3n
.param lead_low=-400p lead_high=400p steps=11

vdd vdd 0 {vdd}
vramp vbench 0 pwl(0 0 1n {vdd})

* kit inverter for the clock edges
.subckt fit_inverter a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fit_inverter

* Feedback edges at first and first + period. The first reference edge is 150 ps late, so q starts
* at 0. The second is lead late (a positive lead is a feedback edge ahead of the reference).
vfb fb_src 0 pulse(0 {vdd} {first} 20p 20p {period/2} {period})
vref ref_src 0 pulse(0 {vdd} {first+150p} 20p 20p {period/2} {period-150p+lead})
xf1 fb_src fbb vbench 0 fit_inverter
xf2 fbb fb vbench 0 fit_inverter
xr1 ref_src refb vbench 0 fit_inverter
xr2 refb ref vbench 0 fit_inverter

* trim code through a logic driver resistance
vo0 drive0 0 0
vo1 drive1 0 0
vo2 drive2 0 0
vo3 drive3 0 0
vo4 drive4 0 0
ro0 drive0 o0 1k
ro1 drive1 o1 1k
ro2 drive2 o2 1k
ro3 drive3 o3 1k
ro4 drive4 o4 1k

* sampler, its output loaded by a logic input
xbbpd ref fb o0 o1 o2 o3 o4 q vbench 0 bbpd
xload q q_load vbench 0 fit_inverter

* second sampler for the noise run, its reference input swept to the switching point of the trim node
vsd samp_d 0 {vdd/2} ac 1
xsamp samp_d 0 0 0 0 0 0 samp_q vdd 0 bbpd
xsload samp_q samp_load vdd 0 fit_inverter

.options method=trap
.csparam vdd={vdd}
.csparam first={first}
.csparam period={period}
.csparam lead_low={lead_low}
.csparam lead_high={lead_high}
.csparam steps={steps}

.control
set num_threads=1
set wr_singlescale
let half = vdd / 2
let stop = first + 1.5 * period
let start = first + period / 2
let late = stop - 0.2e-9
let ref_first = first + 150e-12

* reference to sampled node delay at code 0, each bit alone, every bit and one mixed code
compose codes values 0 1 2 4 8 16 31 21
let index = 0
while index < 8
  let code = codes[index]
  let bit = 0
  while bit < 5
    let level = vdd * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vo$&bit dc = $&level
    let bit = bit + 1
  end
  tran 10p $&stop 0 10p uic
  meas tran t_ref when v(ref)=$&half rise=1 from=$&start
  meas tran t_data when v(xbbpd.data)=$&half cross=1 from=$&t_ref
  let delay = t_data - t_ref
  echo fitdata trim $&code $&delay
  setplot const
  let index = index + 1
end

* decision point at trim 0, by bisection on the second lead
let bit = 0
while bit < 5
  alter vo$&bit dc = 0
  let bit = bit + 1
end
let high_time = period / 2
let low = lead_low
let high = lead_high
let count = 0
while count < steps
  let middle = (low + high) / 2
  let spacing = period - 150e-12 + middle
  alter @vref[pulse] = [ 0 $&vdd $&ref_first 20p 20p $&high_time $&spacing ]
  tran 10p $&stop 0 10p uic
  meas tran q_end find v(q) at=$&late
  set q_level = "$&q_end"
  setplot const
  let level = $q_level
  if level > half
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end
let middle = (low + high) / 2
let spacing = period - 150e-12 + middle
alter @vref[pulse] = [ 0 $&vdd $&ref_first 20p 20p $&high_time $&spacing ]
tran 10p $&stop 0 10p uic
meas tran t_ref when v(ref)=$&half rise=1 from=$&start
meas tran t_fb when v(fb)=$&half rise=1 from=$&start
let pin_lead = t_ref - t_fb
echo fitdata decision $&middle $&pin_lead
wrdata sampler v(ref) v(xbbpd.trim)
setplot const

* noise of the trim node at its switching point
let sweep_low = 0.2 * vdd
let sweep_high = 0.8 * vdd
dc vsd $&sweep_low $&sweep_high 0.005
meas dc trip when v(xsamp.trim)=$&half fall=1
set trip_level = "$&trip"
setplot const
alter vsd dc = $trip_level
noise v(xsamp.trim) vsd dec 5 1e3 1e10
setplot previous
wrdata noise_sampler onoise_spectrum
setplot const
echo fit_sampler: done
.endc
.end
