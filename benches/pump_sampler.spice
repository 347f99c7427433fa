* pump bench sampler trim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pfd.spice
.include ../cells/lockdet.spice
.include ../cells/bbpd.spice
.param vdd=1.8

.subckt pump_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_driver

vdd vdd 0 {vdd}

* reference and feedback edges, inverted twice as in the locked runs
vref refin 0 pulse(0 {vdd} 1n 50p 50p 4.9n 10n)
vfb fbin 0 pulse(0 {vdd} 1n 50p 50p 4.9n 10n)
xr1 refin refb vdd 0 pump_driver
xr2 refb ref vdd 0 pump_driver
xf1 fbin fbb vdd 0 pump_driver
xf2 fbb fb vdd 0 pump_driver

* detector and lock detector load ref and fb as in the loop
* The pump switch gates are taken as 30 fF on each detector output.
xpfd ref fb up upb dn dnb vdd 0 pfd
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f
xlockdet ref fb up dn lock vdd 0 lockdet
clock lock 0 5f

* trim code sources; the sampler instance follows its own port list
vo0 o0 0 0
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 0
cq q 0 5f

.control
set num_threads=1
echo pump: sampler decision point at the trim codes where a carry ends
op
let supply = v(vdd)
set supply = $&supply
destroy all
let vdd_v = $supply
foreach code 0 1 2 3 4 7 8 15 16 31
  let c = $code
  alter vo0 dc = vdd_v * (c - 2 * floor(c / 2))
  alter vo1 dc = vdd_v * (floor(c / 2) - 2 * floor(c / 4))
  alter vo2 dc = vdd_v * (floor(c / 4) - 2 * floor(c / 8))
  alter vo3 dc = vdd_v * (floor(c / 8) - 2 * floor(c / 16))
  alter vo4 dc = vdd_v * floor(c / 16)

  * Bisect the feedback lag at which q turns to 1
  let early = -150e-12
  let late = 250e-12
  let pass = 0
  while pass < 11
    let middle = (early + late) / 2
    let delay = 1e-9 + middle
    alter @vfb[pulse] = [ 0 $&vdd_v $&delay 50p 50p 4.9n 10n ]
    tran 10p 3n
    let qv = v(q)[length(v(q)) - 1]
    if qv gt vdd_v / 2
      let late = middle
    else
      let early = middle
    end
    destroy all
    let pass = pass + 1
  end
  let decision = (early + late) / 2
  echo "decision $code $&decision"
end
.endc
.end
