* lock detector window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pfd.spice
.include ../cells/lockdet.spice
.param vdd=1.8
.param period=10n step=15p start=0.45n

* feed the supplies
vsup vdd 0 {vdd}
vld vdd_ld 0 {vdd}

* shape an edge with two inverters
.subckt driver in out vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* load a node like a pump switch or a logic input
.subckt gate in vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gate

* drive the reference once for each case, so that ref and fb carry equal loads
bref ref_in 0 v={vdd/2*(1+tanh(20*sin(2*pi*(time-20n)/period)))}
Xdrl ref_in ref_lag vdd 0 driver
Xdre ref_in ref_lead vdd 0 driver

* lag the feedback by one more step every cycle
blag lag_in 0 v={vdd/2*(1+tanh(20*sin(2*pi*(time-20n-start)/(period+step))))}
Xdl lag_in fb_lag vdd 0 driver
Xpl ref_lag fb_lag up_lag upb_lag dn_lag dnb_lag vdd 0 pfd
Xll ref_lag fb_lag up_lag dn_lag q_lag vdd_ld 0 lockdet

* lead the feedback by one more step every cycle
blead lead_in 0 v={vdd/2*(1+tanh(20*sin(2*pi*(time-20n+start)/(period-step))))}
Xde lead_in fb_lead vdd 0 driver
Xpe ref_lead fb_lead up_lead upb_lead dn_lead dnb_lead vdd 0 pfd
Xle ref_lead fb_lead up_lead dn_lead q_lead vdd_ld 0 lockdet

* load the outputs
Xgl1 up_lag vdd 0 gate
Xgl2 upb_lag vdd 0 gate
Xgl3 dn_lag vdd 0 gate
Xgl4 dnb_lag vdd 0 gate
Xgl5 q_lag vdd 0 gate
Xge1 up_lead vdd 0 gate
Xge2 upb_lead vdd 0 gate
Xge3 dn_lead vdd 0 gate
Xge4 dnb_lead vdd 0 gate
Xge5 q_lead vdd 0 gate

.control
set num_threads=1
echo lockdet: phase ramps of 15 ps a cycle in both directions
tran 10p 0.9u 0 50p
let half = v(vdd)[0] / 2

* measure the PFD pulses near lock
meas tran dn_width trig v(dn_lag) val=$&half rise=3 targ v(dn_lag) val=$&half fall=3
meas tran up_tail trig v(fb_lag) val=$&half rise=1 td=100n targ v(up_lag) val=$&half fall=1 td=100n
meas tran dn_tail trig v(ref_lead) val=$&half rise=1 td=100n targ v(dn_lead) val=$&half fall=1 td=100n
let reset_ps = dn_width * 1e12
let up_tail_ns = up_tail * 1e9
let dn_tail_ns = dn_tail * 1e9
print reset_ps up_tail_ns dn_tail_ns

* measure the delay chain and supply
meas tran chain trig v(ref_lag) val=$&half rise=1 td=100n targ v(xll.ref_late) val=$&half rise=1 td=100n
meas tran i_ld avg i(vld) from=100n to=0.9u
let delay_ns = chain * 1e9
let idd_ua = -i_ld / 2 * 1e6
print delay_ns idd_ua

* find where q first reads high after a quiet start
foreach case lag lead
  let settled = (v(q_$case) lt half) and (time gt 40e-9)
  let quiet = vecmin(time * settled + 1 * (1 - settled))
  let high = (v(q_$case) gt half) and (time gt quiet)
  let first = vecmin(time * high + 1 * (1 - high))
  if first lt 0.9e-6
    let from = first - 4e-9
    meas tran rise_{$case} when v(q_$case)=$&half rise=1 td=$&from
    meas tran ref_{$case} when v(ref_$case)=$&half rise=1 td=$&from
    meas tran fb_{$case} when v(fb_$case)=$&half rise=1 td=$&from
    let window_{$case}_ns = abs(fb_{$case} - ref_{$case}) * 1e9
    let q_delay_{$case}_ns = (rise_{$case} - ref_{$case}) * 1e9
    print window_{$case}_ns q_delay_{$case}_ns
  else
    echo lockdet: q never read high in the $case case
  end
end

* report the narrower and the wider side, which need both cases
if vecmin(window_lag_ns) lt vecmin(window_lead_ns)
  let window_min_ns = window_lag_ns
  let window_max_ns = window_lead_ns
else
  let window_min_ns = window_lead_ns
  let window_max_ns = window_lag_ns
end
print window_min_ns window_max_ns
.endc
.end
