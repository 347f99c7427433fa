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

* Search window, its final resolution of 1/2048, and the first bracket of 1/512 for a later code
let start = -150e-12
let width = 400e-12
let resolution = width / 2048
let cell = width / 512
let reach = 10

* Codes 0 and 31, first in the order, bisect the whole window. Each later code starts from the cell
* that holds the point interpolated between the two found codes named for it, and the bracket grows by
* doubling steps until q differs at its ends. Every probe lies on the grid of the whole-window
* bisection, so a code ends in the same final interval as there. compose reads "-1 -1" as one sum, so
* no negative entry marks the first two.
compose order values 0 31 16 8 4 2 1 3 7 15
compose lower values 0 0 0 0 0 0 0 2 4 8
compose upper values 0 0 31 16 8 4 2 4 8 16

* Vectors that live across the runs
let found = 0 * vector(32)
let index = 0
let c = 0
let below = 0
let above = 0
let guess = 0
let slot = 0
let early = 0
let late = 0
let middle = 0
let delay = 0
let step = 0
let moves = 0
let checking = 0
let late_known = 0
let lost = 0
let transients = 0
let decision = 0

while index < length(order)
  let c = order[index]
  set code = "$&c"
  alter vo0 dc = vdd_v * (c - 2 * floor(c / 2))
  alter vo1 dc = vdd_v * (floor(c / 2) - 2 * floor(c / 4))
  alter vo2 dc = vdd_v * (floor(c / 4) - 2 * floor(c / 8))
  alter vo3 dc = vdd_v * (floor(c / 8) - 2 * floor(c / 16))
  alter vo4 dc = vdd_v * floor(c / 16)
  let lost = 0

  if index lt 2
    let early = start
    let late = start + width
  else
    * Place the cell that holds the interpolated point
    let below = lower[index]
    let above = upper[index]
    let guess = found[below] + (found[above] - found[below]) * (c - below) / (above - below)
    let slot = floor((guess - start) / cell)
    if slot lt 0
      let slot = 0
    end
    if slot gt 511
      let slot = 511
    end
    let early = start + slot * cell
    let late = early + cell
    let step = cell
    let moves = 0

    * Move the early end back while q is already 1 there
    let late_known = 0
    let checking = 1
    while checking gt 0
      let delay = 1e-9 + early
      alter @vfb[pulse] = [ 0 $&vdd_v $&delay 50p 50p 4.9n 10n ]
      tran 10p 3n
      let qv = v(q)[length(v(q)) - 1]
      if qv gt vdd_v / 2
        let late = early
        let early = early - step
        let step = 2 * step
        let moves = moves + 1
        let late_known = 1
      else
        let checking = 0
      end
      destroy all
      let transients = transients + 1
      if moves gt reach
        let lost = 1
        let checking = 0
      end
    end

    * Move the late end on while q is still 0 there
    if late_known eq 0
      let checking = 1
    end
    while checking gt 0
      let delay = 1e-9 + late
      alter @vfb[pulse] = [ 0 $&vdd_v $&delay 50p 50p 4.9n 10n ]
      tran 10p 3n
      let qv = v(q)[length(v(q)) - 1]
      if qv gt vdd_v / 2
        let checking = 0
      else
        let early = late
        let late = late + step
        let step = 2 * step
        let moves = moves + 1
      end
      destroy all
      let transients = transients + 1
      if moves gt reach
        let lost = 1
        let checking = 0
      end
    end
  end

  * Bisect the feedback lag at which q turns to 1
  if lost eq 0
    while late - early gt 1.5 * resolution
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
      let transients = transients + 1
    end
  end

  * Leave out the decision line of a code not found in the window, which fails the bench. A whole-window
  * search never probes the window's ends, so an interval that still touches one was never bracketed.
  let decision = (early + late) / 2
  if early lt start + resolution / 2
    let lost = 1
  end
  if late gt start + width - resolution / 2
    let lost = 1
  end
  if lost eq 0
    let found[c] = decision
    echo "decision $code $&decision"
  else
    echo "sampler: code $code has no decision point in the window"
  end
  let index = index + 1
end
echo "sampler: $&transients transients"
.endc
.end
