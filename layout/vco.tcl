# Oscillator core layout

set out build/layout
file mkdir $out
snap internal
load vco

# Paint rectangles in microns on the 5 nm grid
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a via area with its landing metals. Magic fills a large area with an array of cuts.
set via_layers {1 {metal1 metal2 0.03 0.26} 2 {metal2 metal3 0.065 0.28} 3 {metal3 metal4 0.1 0.4} 4 {metal4 metal5 0.2 1.4}}

proc vias {level x1 y1 x2 y2} {
    global via_layers
    lassign [dict get $via_layers $level] lower upper margin least
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {$xb - $xa < $least} { set xa [expr {($xa + $xb - $least) / 2.0}]; set xb [expr {$xa + $least}] }
    if {$yb - $ya < $least} { set ya [expr {($ya + $yb - $least) / 2.0}]; set yb [expr {$ya + $least}] }
    rect $lower [expr {$xa-$margin}] [expr {$ya-$margin}] [expr {$xb+$margin}] [expr {$yb+$margin}]
    rect $upper [expr {$xa-$margin}] [expr {$ya-$margin}] [expr {$xb+$margin}] [expr {$yb+$margin}]
    rect via$level $xa $ya $xb $yb
}

# Stack vias from one metal to another over the same area
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} { vias $level $x1 $y1 $x2 $y2 }
}

proc via1 {x y} { vias 1 $x $y $x $y }
proc via2 {x y} { vias 2 $x $y $x $y }

# Current limits of the DC path at 125 C
#
# The kit's LEF gives average current limits at a 90 C junction only. They are taken to 125 C with
# Black's equation (activation energy 0.9 eV, current exponent 2), a factor of 0.28, and every strap and
# via array of the core's DC path is sized for the largest tail current, 3.0 mA at ff and -40 C.
set derate 0.28
set limit(metal1) [expr {2.8 * $derate}]
set limit(metal2) [expr {2.8 * $derate}]
set limit(metal3) [expr {6.8 * $derate}]
set limit(metal4) [expr {6.8 * $derate}]
set limit(via1) [expr {0.29 * $derate}]
set limit(via2) [expr {0.48 * $derate}]
set limit(via3) [expr {0.48 * $derate}]
set tail_ma 3.0

# Width in um of a metal strap, or cuts of a via array, for a current in mA
proc need {layer current} {
    global limit
    if {[string match via* $layer]} { return [expr {int(ceil($current / $limit($layer)))}] }
    return [expr {$current / $limit($layer)}]
}

proc check_width {what layer current width} {
    set least [need $layer $current]
    if {$width < $least} { error "$what: $width um of $layer for $current mA, needs $least um" }
    puts "vco: $what, $current mA on $width um of $layer (limit [format %.2f $least] um)"
}

proc check_cuts {what layer current cuts} {
    set least [need $layer $current]
    if {$cuts < $least} { error "$what: $cuts $layer cuts for $current mA, needs $least" }
    puts "vco: $what, $current mA on $cuts $layer cuts (limit $least)"
}

# Count the cuts that Magic places in a via area
proc cuts {level x1 y1 x2 y2} {
    set size {1 0.15 2 0.2 3 0.2 4 0.8}
    set gap {1 0.17 2 0.2 3 0.2 4 0.8}
    set border {1 0.055 2 0.04 3 0.1 4 0.3}
    set count 1
    foreach length [list [expr {abs($x2-$x1)}] [expr {abs($y2-$y1)}]] {
        set free [expr {$length - 2 * [dict get $border $level] + [dict get $gap $level]}]
        set count [expr {$count * max(1, int(floor($free / ([dict get $size $level] + [dict get $gap $level]) + 1e-6)))}]
    }
    return $count
}

# Routing channel outside each trunk, the same tracks on both sides
set tracks {vss vdd b0 b1 b2 b3 b4 en gate ib fast vtune vtf chanbias half}
set wide_tracks {vss 2.0 vdd 2.0}
# The trunks carry the whole tank current, some 20 mA at 1 V p-p, from the coil down the column. At
# 10 um they held about a third of the passive tank's loss (RC extraction), so they are 20 um wide and
# grow outward, with the plates where they were.
set trunk_x 55.5
set trunk_width 20.0
set cap_edge [expr {$trunk_x - $trunk_width / 2.0}]
set channel_edge [expr {$trunk_x + $trunk_width / 2.0 + 1.5}]

proc track_width {net} {
    global wide_tracks
    if {[dict exists $wide_tracks $net]} { return [dict get $wide_tracks $net] }
    return 0.6
}

proc track_x {net side} {
    global tracks channel_edge
    set index [lsearch $tracks $net]
    if {$index < 0} { error "no track for $net" }
    set x $channel_edge
    for {set i 0} {$i < $index} {incr i} { set x [expr {$x + [track_width [lindex $tracks $i]] + 0.8}] }
    set x [expr {$x + [track_width $net] / 2.0}]
    if {$side eq "left"} { return [expr {-$x}] }
    return $x
}

proc channel_end {} {
    global tracks
    return [expr {abs([track_x [lindex $tracks end] right]) + 0.3}]
}

# Record taps, so each track spans its own
proc tap {net side y} {
    global taps
    lappend taps([list $net $side]) $y
}

# Run a second metal stub out to a track
proc stub2 {net side x y {height 0.41}} {
    set xt [track_x $net $side]
    rect metal2 $x [expr {$y-$height/2}] $xt [expr {$y+$height/2}]
    set half [expr {[track_width $net] / 2.0 - 0.065}]
    vias 2 [expr {$xt-$half}] [expr {$y-$height/2+0.065}] [expr {$xt+$half}] [expr {$y+$height/2-0.065}]
    tap $net $side $y
}

# Run stubs to both sides, so the tank sees the same wiring on each
proc stubs {net x y {height 0.41}} {
    stub2 $net left $x $y $height
    stub2 $net right $x $y $height
}

proc defaults {device args} {
    set params [sky130::${device}_defaults]
    foreach {key value} $args { dict set params $key $value }
    return $params
}

# Place a generated device by its guard ring centre
proc place {device name cx cy hx hy params} {
    box [grid [expr {$cx-$hx}]]um [grid [expr {$cy-$hy}]]um [grid [expr {$cx-$hx}]]um [grid [expr {$cy-$hy}]]um
    magic::gencell sky130::$device $name {*}$params
}

# Derive MOS geometry from the generator's rules
proc mos_geometry {device w l nf} {
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} { set pitch 0.48 }
    set pfet [string match *pfet* $device]
    set pad [expr {$pfet ? 0.205 : 0.16}]
    set ring [expr {$pfet ? 0.83 : 0.785}]
    set hx [expr {$nf / 2.0 * $pitch + 0.57}]
    set hy [expr {$w / 2.0 + $ring}]
    set intc [expr {$nf > 1 && $l < 0.3}]
    return [dict create pitch $pitch pad $pad hx $hx hy $hy intc $intc w $w nf $nf pfet $pfet]
}

proc column_x {g cx k} {
    return [expr {$cx + ($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc finger_x {g cx i} {
    return [expr {$cx + ($i - ([dict get $g nf] - 1) / 2.0) * [dict get $g pitch]}]
}

# Grow the gate pads outward. A lone generated pad is under the first metal minimum area.
proc pads {g cx cy l} {
    set w [dict get $g w]
    set pad [dict get $g pad]
    set half [expr {max(0.145, ($l - 0.04) / 2.0)}]
    for {set i 0} {$i < [dict get $g nf]} {incr i} {
        set x [finger_x $g $cx $i]
        rect metal1 [expr {$x-$half}] [expr {$cy+$w/2.0+$pad}] [expr {$x+$half}] [expr {$cy+$w/2.0+$pad+0.36}]
        rect metal1 [expr {$x-$half}] [expr {$cy-$w/2.0-$pad-0.36}] [expr {$x+$half}] [expr {$cy-$w/2.0-$pad}]
    }
}

# Join the gate pads on first metal, and return the join's point for a via
proc gate_join {g cx cy} {
    set w [dict get $g w]
    set nf [dict get $g nf]
    set pad [dict get $g pad]
    set top1 [expr {$cy + $w/2.0 + $pad}]
    set top2 [expr {$top1 + 0.23}]
    set bottom1 [expr {$cy - $w/2.0 - $pad - 0.23}]
    set bottom2 [expr {$bottom1 + 0.23}]
    set first [finger_x $g $cx 0]
    set last [finger_x $g $cx [expr {$nf - 1}]]
    if {[dict get $g intc]} {
        # Alternate fingers have their contacts at the bottom, so both rows are joined at the left
        set join2 [expr {[column_x $g $cx 0] - 0.31}]
        set join1 [expr {$join2 - 0.17}]
        rect metal1 $join1 $bottom1 $join2 $top2
        rect metal1 $join1 $top1 $last $top2
        rect metal1 $join1 $bottom1 [finger_x $g $cx [expr {($nf - 1) / 2 * 2}]] $bottom2
        set xg [expr {($join1 + $join2) / 2.0}]
    } else {
        rect metal1 $first $top1 $last $top2
        set xg $first
    }
    return [list $xg [expr {$cy + $w/2.0 + $pad + 0.15}]]
}

# Draw one transistor. Drain columns land on a second metal bus over the upper half of the fingers and
# source columns on one over the lower half; a device with one net on both lands on one bus over the
# whole finger. Returns the buses' extents for the straps that join them.
proc mos {device name w l nf cx cy {well ""} {ring_contacts viagb}} {
    set g [mos_geometry $device $w $l $nf]
    set params [defaults $device w $w l $l nf $nf topc 1 botc 1]
    if {$well ne ""} { dict set params $ring_contacts 100 }
    place $device $name $cx $cy [dict get $g hx] [dict get $g hy] $params
    set x1 [expr {[column_x $g $cx 0] - 0.16}]
    set x2 [expr {[column_x $g $cx $nf] + 0.16}]
    set top [expr {$cy + $w/2.0 - 0.2}]
    set bottom [expr {$cy - $w/2.0 + 0.2}]
    if {$w < 2.0} {
        set upper [list [expr {$cy + 0.12}] [expr {$cy + 0.38}]]
        set lower [list [expr {$cy - 0.38}] [expr {$cy - 0.12}]]
    } else {
        set upper [list [expr {$cy + 0.2}] $top]
        set lower [list $bottom [expr {$cy - 0.2}]]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [column_x $g $cx $k]
        lassign [expr {$k % 2 ? $upper : $lower}] ya yb
        vias 1 [expr {$x-0.13}] [expr {$ya+0.03}] [expr {$x+0.13}] [expr {$yb-0.03}]
    }
    rect metal2 $x1 [lindex $upper 0] $x2 [lindex $upper 1]
    rect metal2 $x1 [lindex $lower 0] $x2 [lindex $lower 1]
    if {![dict get $g intc]} { pads $g $cx $cy $l }
    lassign [gate_join $g $cx $cy] xg yg
    dict set g x1 $x1
    dict set g x2 $x2
    dict set g upper $upper
    dict set g lower $lower
    dict set g xg $xg
    dict set g yg $yg
    dict set g ring_bottom [expr {$cy - [dict get $g hy]}]
    dict set g ring_top [expr {$cy + [dict get $g hy]}]
    dict set g left [expr {$cx - [dict get $g hx]}]
    dict set g right [expr {$cx + [dict get $g hx]}]
    return $g
}

# Join both diffusions of a device whose drain and source are one net
proc same_net {g} {
    rect metal2 [dict get $g x1] [lindex [dict get $g lower] 0] [dict get $g x2] [lindex [dict get $g upper] 1]
}

# Take the gate out to both sides
proc gate_out {g net} {
    set xg [dict get $g xg]
    set yg [dict get $g yg]
    via1 $xg $yg
    stubs $net $xg $yg
}

# Tie a device's guard ring to a track on both sides
proc well_out {g net} {
    set x [expr {([dict get $g left] + [dict get $g right]) / 2.0}]
    set y [dict get $g ring_bottom]
    via1 $x $y
    stubs $net $x $y
}

# Draw a cross-coupled pair as one common-centroid row of fingers with end dummies. Each drain lands on
# a third and fourth metal strap, the A side's over the lower half of the row and the B side's over the
# upper half, and each gate on the other side's strap. The common source runs along the middle on second
# metal and leaves from both ends of the row.
proc pair {device w l pattern cy} {
    global tail_ma cap_edge
    set g [mos_geometry $device $w $l 1]
    set pitch [expr {2 * [dict get $g hx]}]
    set count [expr {[string length $pattern] + 2}]
    set x0 [expr {-($count - 1) / 2.0 * $pitch}]
    set pad [dict get $g pad]
    set yg [expr {$cy + $w/2.0 + $pad + 0.15}]
    set yb [expr {$cy - $w/2.0 - $pad - 0.15}]
    set low [list [expr {$cy - $w/2.0 + 0.25}] [expr {$cy - 1.35}]]
    set high [list [expr {$cy + 1.35}] [expr {$cy + $w/2.0 - 0.25}]]
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$x0 + $i * $pitch}]
        set params [defaults $device w $w l $l nf 1 topc 1 botc 1]
        if {$i == 0} {
            dict set params viagl 100
            set role D
        } elseif {$i == $count - 1} {
            dict set params viagr 100
            set role D
        } else {
            set role [string index $pattern [expr {$i - 1}]]
        }
        place $device [string tolower $device]_$i $cx $cy [dict get $g hx] [dict get $g hy] $params
        set left [column_x $g $cx 0]
        set right [column_x $g $cx 1]
        pads $g $cx $cy [expr {$l}]
        if {$role eq "D"} {
            # Dummy: both terminals and gate joined on first metal and tied to the guard ring
            rect metal1 [expr {$left-0.115}] [expr {$cy+$w/2.0-0.3}] [expr {$right+0.115}] [expr {$cy+$w/2.0+$pad+0.23}]
            set ring [expr {$i == 0 ? $cx - [dict get $g hx] : $cx + [dict get $g hx]}]
            set edge [expr {$i == 0 ? $ring - 0.16 : $ring + 0.16}]
            rect metal1 $edge [expr {$cy-1.0}] [expr {$i == 0 ? $right : $left}] [expr {$cy+1.0}]
            continue
        }

        # Source to the middle bus, drain up to its strap, gate to the other strap
        vias 1 [expr {$left-0.13}] [expr {$cy-0.9}] [expr {$left+0.13}] [expr {$cy+0.9}]
        lassign [expr {$role eq "A" ? $low : $high}] da db
        stack 1 4 [expr {$right-0.13}] $da [expr {$right+0.13}] $db
        set ygate [expr {$role eq "A" ? $yg : $yb}]
        stack 1 4 [expr {$cx-0.13}] [expr {$ygate-0.13}] [expr {$cx+0.13}] [expr {$ygate+0.13}]
    }

    # Straps from the row to the trunks, widened past the row's ends
    set end [expr {$x0 + ($count - 0.5) * $pitch}]
    set top [expr {$cy + [dict get $g hy] + 0.6}]
    set bottom [expr {$cy - [dict get $g hy] - 0.6}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {-$end+0.3}] [expr {$yb-0.2}] [expr {$end-0.3}] [expr {[lindex $low 1]+0.1}]
        rect $layer [expr {-$end+0.3}] [expr {[lindex $high 0]-0.1}] [expr {$end-0.3}] [expr {$yg+0.2}]
    }
    rect metal4 -$cap_edge $bottom [expr {-$end+0.3}] [expr {$cy-0.5}]
    rect metal4 [expr {$end-0.3}] [expr {$cy+0.5}] $cap_edge $top

    # Common source along the middle, out past both dummies
    set source_end [expr {$end + 2.6}]
    rect metal2 -$source_end [expr {$cy-1.0}] $source_end [expr {$cy+1.0}]
    check_width "pair source bus, half the current each way" metal2 [expr {$tail_ma / 2.0}] 2.0
    return [dict create end $end source_end $source_end top $top bottom $bottom cy $cy g $g]
}

# Draw a resistor as straight bars in series, and return its two end contacts
proc resistor {name w length bars cx cy} {
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set l [expr {$length / double($bars)}]
    set pitch [expr {$w + 0.48}]
    set outer [expr {($bars - 1) / 2.0 * $pitch}]
    set hx [expr {$outer + $w/2.0 + 0.565}]
    set hy [expr {$l/2.0 + 2.645}]
    place $device $name $cx $cy $hx $hy [defaults $device l $l nx $bars]
    set top [expr {$cy + $l/2.0 + 1.0}]
    set bottom [expr {$cy - $l/2.0 - 1.0}]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set xa [expr {$cx - $outer + $k * $pitch}]
        set yj [expr {$k % 2 == 0 ? $bottom : $top}]
        rect metal1 [expr {$xa-0.125}] [expr {$yj-0.5}] [expr {$xa+$pitch+0.125}] [expr {$yj+0.5}]
    }
    set xa [expr {$cx - $outer}]
    set xb [expr {$cx + $outer}]
    set ya [expr {$top + 0.5}]
    set yb [expr {$bars % 2 == 0 ? $top + 0.5 : $bottom - 0.5}]
    via1 $xa $ya
    via1 $xb $yb
    return [list $xa $ya $xb $yb [expr {2 * $hy}] [expr {2 * $hx}]]
}

# Place a MIM plate with its top plate toward the trunk on the given side. Returns the bottom plate's
# inner edge, where its strap starts.
proc capacitor {name w cy side} {
    global cap_edge
    set device sky130_fd_pr__cap_mim_m3_1
    set width [expr {$w + 1.86}]
    set height [expr {$w + 0.4}]
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}[defaults $device w $w l $w]
    select cell $name
    if {$side eq "right"} { sideways }
    lassign [box values] bx1 by1 bx2 by2
    set cx [expr {$side eq "left" ? -$cap_edge + $width / 2.0 : $cap_edge - $width / 2.0}]
    set dx [expr {$cx - ($bx1 + $bx2) / 400.0}]
    set dy [expr {$cy - ($by1 + $by2) / 400.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [grid [expr {abs($dx)}]]um
    move [expr {$dy < 0 ? "s" : "n"}] [grid [expr {abs($dy)}]]um
    select clear

    # Join the top plate to the trunk along its whole side
    set plate [expr {$height / 2.0 - 0.395}]
    if {$side eq "left"} {
        rect metal4 [expr {-$cap_edge - 0.5}] [expr {$cy-$plate}] [expr {-$cap_edge + 1.5}] [expr {$cy+$plate}]
        return [expr {-$cap_edge + $width}]
    }
    rect metal4 [expr {$cap_edge - 1.5}] [expr {$cy-$plate}] [expr {$cap_edge + 0.5}] [expr {$cy+$plate}]
    return [expr {$cap_edge - $width}]
}

# Draw a column of MIM plates with both pins below, for the filters outside the channels
proc filter_column {name w plates cx cy top_net bottom_net side} {
    set device sky130_fd_pr__cap_mim_m3_1
    set width [expr {$w + 1.86}]
    set height [expr {$plates * ($w + 1.6) - 1.6 + 0.4}]
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}[defaults $device w $w l $w ny $plates]
    select cell $name
    if {$side eq "right"} { sideways }
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$cx - ($bx1 + $bx2) / 400.0}]
    set dy [expr {$cy - ($by1 + $by2) / 400.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [grid [expr {abs($dx)}]]um
    move [expr {$dy < 0 ? "s" : "n"}] [grid [expr {abs($dy)}]]um
    select clear
    set bottom [expr {$cy - $height / 2.0 + 0.2}]
    set xm [expr {$side eq "left" ? $cx - 0.73 : $cx + 0.73}]
    set strip1 [expr {$side eq "left" ? $cx + $width/2.0 - 0.52 : $cx - $width/2.0}]
    set strip2 [expr {$side eq "left" ? $cx + $width/2.0 : $cx - $width/2.0 + 0.52}]
    rect metal4 [expr {$xm-0.26}] [expr {$bottom-3.1}] [expr {$xm+0.26}] [expr {$bottom+1.0}]
    rect metal4 $strip1 [expr {$bottom-1.9}] $strip2 $bottom
    set strip [expr {($strip1 + $strip2) / 2.0}]
    foreach {net x y} [list $top_net $xm [expr {$bottom - 2.8}] $bottom_net $strip [expr {$bottom - 1.6}]] {
        set xt [track_x $net $side]
        rect metal4 $x [expr {$y-0.3}] $xt [expr {$y+0.3}]
        vias 3 [expr {$xt-0.2}] [expr {$y-0.2}] [expr {$xt+0.2}] [expr {$y+0.2}]
        tap $net $side $y
    }
}

puts "vco: cross-coupled pairs, tail and enable"

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# Stack rows down the device column
set y -6.0
proc next {height {gap 2.0}} {
    global y
    set centre [expr {$y - $height / 2.0}]
    set y [expr {$y - $height - $gap}]
    return $centre
}

# A supply strap across the core on second metal, third metal inside the trunks, pinned to the net's
# track on both sides. Half the tail current runs each way.
proc supply_strap {net name bottom top inner_top} {
    global vdd_inner tail_ma
    rect metal2 [expr {-[channel_end]}] $bottom [channel_end] $top
    rect metal3 -$vdd_inner $bottom $vdd_inner $inner_top
    vias 2 [expr {-$vdd_inner+0.2}] [expr {$bottom+0.2}] [expr {$vdd_inner-0.2}] [expr {$inner_top-0.2}]
    check_width "$name, half the current each way" metal2 [expr {$tail_ma / 2.0}] [expr {$top - $bottom}]
    foreach side {left right} {
        set xt [track_x $net $side]
        vias 2 [expr {$xt-0.9}] [expr {$bottom+0.1}] [expr {$xt+0.9}] [expr {$top-0.1}]
        check_cuts "$name to its track" via2 [expr {$tail_ma / 2.0}] [cuts 2 0 [expr {$bottom+0.1}] 1.8 [expr {$top-0.1}]]
        tap $net $side [expr {($bottom + $top) / 2.0}]
    }
}

# Supply strap above the PMOS pair, pinned at both ends
set vdd_bottom -3.0
set vdd_top 5.0
set vdd_inner [expr {$cap_edge - 1.5}]
supply_strap vdd "top vdd strap" $vdd_bottom $vdd_top $vdd_top

set pmos [pair $pfet_lvt 7.5 0.35 ABBAABBABAABBAAB [next 9.2 3.0]]
set cy [dict get $pmos cy]
set source_end [dict get $pmos source_end]
foreach sign {-1 1} {
    set x [expr {$sign * ($source_end - 1.0)}]
    rect metal2 [expr {$x-1.0}] [expr {$cy-1.0}] [expr {$x+1.0}] -1.5
    via1 [expr {$sign * [dict get $pmos end]}] $cy
}
check_width "PMOS source riser" metal2 [expr {$tail_ma / 2.0}] 2.0

set nmos [pair $nfet_lvt 8 0.15 ABBAABBAABBAAB [next 9.6 3.0]]
set cy_nmos [dict get $nmos cy]
foreach side {left right} sign {-1 1} {
    set x [expr {$sign * [dict get $nmos end]}]
    via1 $x [expr {$cy_nmos + 2.6}]
    stub2 vss $side $x [expr {$cy_nmos + 2.6}]
}

# Tail source under the NMOS pair, its drain joined to the pair's source at both ends of the row
set tail [mos $nfet xm5 10 0.5 16 0 [next 11.6 3.0]]
set riser [expr {[dict get $nmos source_end] - 1.0}]
lassign [dict get $tail upper] ya yb
rect metal2 [expr {-$riser-1.0}] $ya [expr {$riser+1.0}] $yb
foreach sign {-1 1} {
    set x [expr {$sign * $riser}]
    vias 2 [expr {$x-0.9}] [expr {$cy_nmos-0.9}] [expr {$x+0.9}] [expr {$cy_nmos+0.9}]
    vias 2 [expr {$x-0.9}] [expr {$ya+0.1}] [expr {$x+0.9}] [expr {$yb-0.1}]
    rect metal3 [expr {$x-1.0}] $ya [expr {$x+1.0}] [expr {$cy_nmos+1.0}]
}
check_width "tail riser" metal3 [expr {$tail_ma / 2.0}] 2.0
check_cuts "tail riser to the pair" via2 [expr {$tail_ma / 2.0}] [cuts 2 0 [expr {$cy_nmos-0.9}] 1.8 [expr {$cy_nmos+0.9}]]
check_cuts "tail riser to the tail source" via2 [expr {$tail_ma / 2.0}] [cuts 2 0 [expr {$ya+0.1}] 1.8 [expr {$yb-0.1}]]
check_cuts "tail source drain columns" via1 $tail_ma [expr {8 * [cuts 1 0 [expr {$ya+0.03}] 0.26 [expr {$yb-0.03}]]}]
gate_out $tail gate

# Enable switch under the tail source, with the mirror's input beside it on the same ground strap
set enable [mos $nfet xm6 8 0.15 7 0 [next 9.6 3.0] vss]
set cy_enable [expr {([dict get $enable ring_top] + [dict get $enable ring_bottom]) / 2.0}]
lassign [dict get $tail lower] ya yb
lassign [dict get $enable upper] yc yd
rect metal2 -9.5 $ya 9.5 $yb
rect metal2 -9.5 $yc 9.5 $yd
foreach sign {-1 1} {
    set x [expr {$sign * 8.5}]
    vias 2 [expr {$x-0.9}] [expr {$ya+0.1}] [expr {$x+0.9}] [expr {$yb-0.1}]
    vias 2 [expr {$x-0.9}] [expr {$yc+0.1}] [expr {$x+0.9}] [expr {$yd-0.1}]
    rect metal3 [expr {$x-1.0}] $yc [expr {$x+1.0}] $yb
}
check_width "foot riser" metal3 [expr {$tail_ma / 2.0}] 2.0
check_cuts "foot riser to the enable switch" via2 [expr {$tail_ma / 2.0}] [cuts 2 0 [expr {$yc+0.1}] 1.8 [expr {$yd-0.1}]]
check_cuts "enable switch source columns" via1 $tail_ma [expr {4 * [cuts 1 0 [expr {[lindex [dict get $enable lower] 0]+0.03}] 0.26 [expr {[lindex [dict get $enable lower] 1]-0.03}]]}]
gate_out $enable en

# The mirror input's gate and drain leave to the right only, clear of the foot strap
set mirror [mos $nfet xm7 1 0.5 1 13.0 $cy_enable]
via1 [dict get $mirror xg] [dict get $mirror yg]
rect metal2 [expr {[dict get $mirror x2]-0.32}] [lindex [dict get $mirror upper] 0] [dict get $mirror x2] [expr {[dict get $mirror yg]+0.16}]
stub2 ib right [dict get $mirror xg] [dict get $mirror yg]

# Ground strap under the enable switch and the mirror input, pinned at both ends
set ground_top [expr {[dict get $enable ring_bottom] + 0.2}]
set ground_bottom [expr {$ground_top - 8.0}]
supply_strap vss "ground strap" $ground_bottom $ground_top [expr {$ground_top - 0.6}]
rect metal2 [dict get $enable x1] [lindex [dict get $enable lower] 0] [dict get $enable x2] $ground_top
rect metal2 [dict get $mirror x1] [lindex [dict get $mirror lower] 0] [dict get $mirror x2] $ground_top
set y [expr {$ground_bottom - 3.0}]
set trunk_top 2.0

puts "vco: bank"

# List each bit: switch fingers, pull-down width, resistor bars and bar length
set bits {
    0 3 1  8 12.5
    1 6 1  8 12.5
    2 12 1 8 9.5
    3 24 2 4 9.5
    4 48 4 2 9.5
}

# Name the devices of each bit
set switch(0) {xm13 xm14 xr10 xr11 xc10 xc11}
set switch(1) {xm15 xm16 xr20 xr21 xc20 xc21}
set switch(2) {xm17 xm18 xr30 xr31 xc30 xc31}
set switch(3) {xm19 xm20 xr40 xr41 xc40 xc41}
set switch(4) {xm21 xm22 xr50 xr51 xc50 xc51}
set plate {0 5.64 1 8.04 2 11.43 3 16.22 4 23.0}

# Lay out each bit as a row: the two plates against the trunks, the switch on the axis with its
# pull-down below, and a resistor beside each side of the switch. Each switch node runs on a third
# metal strap from its plate's bottom plate over its half of the switch.
foreach {bit fingers pulldown bars bar} $bits {
    lassign $switch($bit) name_switch name_pulldown name_p name_n cap_p cap_n
    set w [dict get $plate $bit]
    set g [mos_geometry $nfet 8 0.15 $fingers]
    set resistor_height [expr {$bar + 5.3}]
    set device_height [expr {6.4 + 4.8 + 1.2 + $pulldown + 1.6 + 0.5}]
    set height [expr {max($w + 0.4, $resistor_height, $device_height)}]
    set top $y
    set cy [expr {$y - $height / 2.0}]
    set y [expr {$y - $height - 2.0}]

    # Plates
    set inner_p [capacitor $cap_p $w $cy left]
    set inner_n [capacitor $cap_n $w $cy right]

    # Switch and its straps
    set cs [expr {$top - 6.4}]
    set sw [mos $nfet $name_switch 8 0.15 $fingers 0 $cs]
    lassign [dict get $sw upper] ua ub
    lassign [dict get $sw lower] la lb
    set x1 [dict get $sw x1]
    set x2 [dict get $sw x2]
    vias 2 [expr {$x1+0.1}] [expr {$ua+0.1}] [expr {$x2-0.1}] [expr {$ub-0.1}]
    vias 2 [expr {$x1+0.1}] [expr {$la+0.1}] [expr {$x2-0.1}] [expr {$lb-0.1}]
    set row_top $top
    set row_bottom [expr {$top - $height}]
    rect metal3 $inner_p $row_bottom [expr {$x1-0.4}] $row_top
    rect metal3 [expr {$x1-0.6}] $ua $x2 $ub
    rect metal3 [expr {$x2+0.4}] $row_bottom $inner_n $row_top
    rect metal3 $x1 $la [expr {$x2+0.6}] $lb
    gate_out $sw b$bit

    # Pull-down of the p node under the switch
    set pd_cy [expr {$cs - 4.8 - 1.2 - ($pulldown + 1.6) / 2.0}]
    set pd [mos $nfet $name_pulldown $pulldown 0.15 1 [expr {$x1 + 1.0}] $pd_cy]
    lassign [dict get $pd upper] pa pb
    set xv [expr {[dict get $pd x1] - 0.6}]
    set yv [expr {($pa + $pb) / 2.0}]
    rect metal2 [expr {$xv-0.2}] $pa [dict get $pd x1] $pb
    vias 2 [expr {$xv-0.14}] [expr {$yv-0.14}] [expr {$xv+0.14}] [expr {$yv+0.14}]
    rect metal3 [expr {$x1-0.5}] [expr {$yv-0.25}] [expr {$xv+0.25}] [expr {$yv+0.25}]
    lassign [dict get $pd lower] pa pb
    stubs vss [dict get $pd x2] [expr {($pa + $pb) / 2.0}] 0.28
    via1 [dict get $pd xg] [dict get $pd yg]
    stubs b$bit [dict get $pd xg] [dict get $pd yg]

    # Resistors from each tank node to its switch node. Both ends of an even bar count are at the top,
    # and the outer one goes to the trunk.
    set res_width [expr {($bars - 1) * 0.83 + 0.35 + 1.13}]
    foreach name [list $name_p $name_n] sign {-1 1} {
        set cx [expr {$sign * ([dict get $sw right] + 1.5 + $res_width / 2.0)}]
        lassign [resistor $name 0.35 [expr {$bars * $bar}] $bars $cx [expr {$top - $resistor_height / 2.0}]] xa ya xb yb
        if {$sign > 0} { lassign [list $xb $yb $xa $ya] xa ya xb yb }
        via2 $xb $yb
        set trunk [expr {$sign * $trunk_x}]
        rect metal2 $xa [expr {$ya-0.205}] $trunk [expr {$ya+0.205}]
        stack 2 4 [expr {$trunk-0.2}] [expr {$ya-0.2}] [expr {$trunk+0.2}] [expr {$ya+0.2}]
    }
}

puts "vco: varactors and coupling plates"

# Interleave the varactor rows, each device in nine rows, beside the coupling plates
set coupling_top $y
# Each varactor is nine rows of 2 um fingers, 38 and 37 in turn, 338 in all. A finger's gate is
# contacted at one end. At 8 um the gate poly took about half of the passive tank's loss at 2.4 GHz, and
# a third at 4 um (RC extraction, band 0 at 0.35 V, tt); that loss falls with the square of the width.
set varactor_w 2.0
set rows {}
foreach group {a b c d e f g h i} fingers {38 37 38 37 38 37 38 37 38} {
    set order [expr {$fingers == 38 ? {xm9 chanp xm11 chann xm12 chann xm10 chanp} : {xm10 chanp xm12 chann xm11 chann xm9 chanp}}]
    foreach {device net} $order { lappend rows $device$group $net $fingers }
}
set row_height [expr {$varactor_w + 1.7}]
set varactor_x 0.0
set ry $y
set strips {}
foreach {name net fingers} $rows {
    set cy [expr {$ry - $row_height / 2.0}]
    set g [mos $pfet $name $varactor_w 0.18 $fingers $varactor_x $cy vdd viagr]
    same_net $g
    vias 2 [expr {[dict get $g x1]+0.1}] [expr {[lindex [dict get $g lower] 0]+0.1}] [expr {[dict get $g x2]-0.1}] [expr {[lindex [dict get $g upper] 1]-0.1}]
    set spine [expr {$net eq "chanp" ? -17.0 : 17.0}]
    rect metal3 [expr {min($spine, [dict get $g x1])}] [lindex [dict get $g lower] 0] [expr {max($spine, [dict get $g x2])}] [lindex [dict get $g upper] 1]

    # Land both gate joins on second metal along the whole row
    set x1 [expr {[column_x $g $varactor_x 0] - 0.48}]
    set x2 [finger_x $g $varactor_x [expr {$fingers - 1}]]
    set top [expr {$cy + $varactor_w / 2.0 + 0.205}]
    set bottom [expr {$cy - $varactor_w / 2.0 - 0.205}]
    vias 1 $x1 [expr {$top+0.03}] $x2 [expr {$top+0.29}]
    vias 1 $x1 [expr {$bottom-0.29}] $x2 [expr {$bottom-0.03}]
    lappend strips [expr {$top+0.32}] [expr {$bottom-0.32}]

    # Tie the merged well at the ring's right side, clear of the gate join on the left
    set x [expr {$varactor_x + [dict get $g hx] + 0.05}]
    via1 $x $cy
    stub2 vdd right $x $cy
    # An open vdd stub of the same length on the left, so both trunks cross the same wiring
    stub2 vdd left [expr {-$x - 0.5}] $cy
    set ry [expr {$ry - $row_height - 1.2}]
}

# Join the gate landings of neighbouring rows across the gap, so the varactors' differential current
# crosses between rows in place of running out along the gate lines
set half_span [expr {38 / 2.0 * 0.48 + 0.57 + 1.4}]
set strips [lsort -real -decreasing $strips]
set first [lindex $strips 0]
set last [lindex $strips end]
set ends [list [list [expr {$first-0.3}] [expr {$first+0.5}]] [list [expr {$last-0.5}] [expr {$last+0.3}]]]
for {set i 1} {$i < [llength $strips] - 1} {incr i 2} {
    lappend ends [list [lindex $strips [expr {$i+1}]] [lindex $strips $i]]
}
foreach pair $ends {
    lassign $pair ya yb
    rect metal2 -$half_span $ya $half_span $yb
    foreach sign {-1 1} {
        set x [expr {$sign * ($half_span - 0.3)}]
        stack 2 4 [expr {$x-0.2}] [expr {($ya+$yb)/2.0-0.2}] [expr {$x+0.2}] [expr {($ya+$yb)/2.0+0.2}]
    }
}
foreach sign {-1 1} {
    set x [expr {$sign * ($half_span - 0.3)}]
    rect metal4 [expr {$x-0.5}] [expr {$last-0.6}] [expr {$x+0.5}] [expr {$first+0.6}]
}
stubs vtf 0 [expr {$last - 0.1}] 0.3
set rows_bottom $ry

# Merge the rows' wells, which sit closer than the well spacing
set half_rows [expr {38 / 2.0 * 0.48 + 0.57 + 0.4}]
rect nwell -$half_rows [expr {$rows_bottom + 1.2 + 0.4 - 0.2}] $half_rows [expr {$coupling_top + 0.2}]

# Coupling plates against the trunks, their bottom plates joined on a spine beside the rows
set cy $coupling_top
foreach {left right} {xc3a xc4a xc3b xc4b xc3c xc4c} {
    set centre [expr {$cy - 26.07 / 2.0}]
    set inner_p [capacitor $left 25.67 $centre left]
    set inner_n [capacitor $right 25.67 $centre right]
    set cy [expr {$cy - 26.07 - 1.4}]
}
# The column's bottom plates and the gaps between them are one sheet of third metal up to the spine, so
# no row's strap ends beside a plate's corner
set plates_top [expr {$coupling_top - 26.07 / 2.0 + 12.8}]
set plates_bottom [expr {$centre - 12.8}]
rect metal3 -$cap_edge $plates_bottom -16.0 $plates_top
rect metal3 16.0 $plates_bottom $cap_edge $plates_top
set trunk_bottom [expr {min($cy, $rows_bottom) + 1.0}]
rect metal3 -18.0 $trunk_bottom -16.0 $coupling_top
rect metal3 16.0 $trunk_bottom 18.0 $coupling_top
set y [expr {min($cy, $rows_bottom) - 2.0}]

# Channel resistors below the rows
set cy [next 16.4]
lassign [resistor xr3 1.41 11.04 1 -8.0 $cy] xa ya xb yb
stub2 chanbias left $xa $ya
via2 $xb $yb
rect metal3 -17.0 [expr {$yb-0.3}] [expr {$xb+0.3}] [expr {$yb+0.3}]
rect metal3 -18.0 [expr {$yb-0.3}] -16.0 $trunk_bottom
lassign [resistor xr4 1.41 11.04 1 8.0 $cy] xa ya xb yb
stub2 chanbias right $xa $ya
via2 $xb $yb
rect metal3 [expr {$xb-0.3}] [expr {$yb-0.3}] 17.0 [expr {$yb+0.3}]
rect metal3 16.0 [expr {$yb-0.3}] 18.0 $trunk_bottom

puts "vco: tank trunks"
foreach sign {-1 1} {
    set x [expr {$sign * $trunk_x}]
    set half [expr {$trunk_width / 2.0}]
    rect metal4 [expr {$x-$half}] $trunk_bottom [expr {$x+$half}] $trunk_top
    vias 4 [expr {$x-$half+0.2}] [expr {$trunk_bottom+0.2}] [expr {$x+$half-0.2}] [expr {$trunk_top+10.0}]
}

puts "vco: tune filter, channel bias and bias input"

# Take a transistor's drain, gate and source out to tracks
proc terminals {g drain gate_net source {drain_side left} {source_side right}} {
    lassign [dict get $g upper] ya yb
    set x [expr {$drain_side eq "left" ? [dict get $g x1] : [dict get $g x2]}]
    stub2 $drain $drain_side $x [expr {($ya + $yb) / 2.0}] [expr {min(0.41, $yb - $ya)}]
    lassign [dict get $g lower] ya yb
    set x [expr {$source_side eq "left" ? [dict get $g x1] : [dict get $g x2]}]
    stub2 $source $source_side $x [expr {($ya + $yb) / 2.0}] [expr {min(0.41, $yb - $ya)}]
    via1 [dict get $g xg] [dict get $g yg]
    stub2 $gate_net left [dict get $g xg] [dict get $g yg]
}

proc resistor_out {name w length bars cx cy end_a end_b} {
    lassign [resistor $name $w $length $bars $cx $cy] xa ya xb yb height
    stub2 $end_a left $xa $ya
    stub2 $end_b right $xb $yb
}

set cy [next 12.9]
resistor_out xr2 2.85 7.52 1 0 $cy vtune vtf
set g [mos $pfet xm30 8 0.18 5 0 [next 9.7] vdd]
terminals $g vss half chanbias
well_out $g vdd
resistor_out xr5 0.35 4 1 0 [next 9.3] vdd chanbias
resistor_out xr6 0.35 40 2 0 [next 25.3] vdd half
resistor_out xr7 0.35 35 2 0 [next 22.8] half vss
set g [mos $nfet_lvt xm8 10 0.15 1 0 [next 11.6]]
terminals $g ib fast gate
resistor_out xr1 0.35 800 16 0 [next 55.3] ib gate
set column_bottom $y

puts "vco: filter plates"
set filter_x [expr {[channel_end] + 1.5 + 15.93}]
set height [expr {11 * 31.6 - 1.6 + 0.4}]
set cy [expr {$column_bottom + 8.0 + $height / 2.0}]
filter_column xc5a 30 11 -$filter_x $cy half vss left
filter_column xc5b 30 11 $filter_x $cy half vss right
set height [expr {2 * 28.84 - 1.6 + 0.4}]
filter_column xc1 27.24 2 [expr {-$filter_x - 1.33}] [expr {$cy + 11 * 31.6 / 2.0 + 6.0 + $height / 2.0}] gate vss left

puts "vco: tracks and bottom straps"
set strap [expr {$column_bottom - 2.0}]
foreach net {vss vdd chanbias half ib} {
    set xl [track_x $net left]
    set xr [track_x $net right]
    set half [expr {$net in {vss vdd} ? 0.9 : 0.3}]
    rect metal4 [expr {$xl-$half}] [expr {$strap-$half}] [expr {$xr+$half}] [expr {$strap+$half}]
    vias 3 [expr {$xl-$half+0.1}] [expr {$strap-$half+0.1}] [expr {$xl+$half-0.1}] [expr {$strap+$half-0.1}]
    vias 3 [expr {$xr-$half+0.1}] [expr {$strap-$half+0.1}] [expr {$xr+$half-0.1}] [expr {$strap+$half-0.1}]
    tap $net left $strap
    tap $net right $strap
    set strap [expr {$strap - 2.6}]
}
foreach key [array names taps] {
    lassign $key net side
    set x [track_x $net $side]
    set y1 [expr {[tcl::mathfunc::min {*}$taps($key)] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$taps($key)] + 0.3}]
    set half [expr {[track_width $net] / 2.0}]
    rect metal3 [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
    set track_top($net,$side) $y2
    set track_bottom($net,$side) $y1
}

puts "vco: port labels"
proc pin {net layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make
}
foreach net {outp outn} sign {-1 1} {
    set x [expr {$sign * $trunk_x}]
    pin $net metal5 [expr {$x-4.0}] [expr {$trunk_top+8.0}] [expr {$x+4.0}] [expr {$trunk_top+10.0}]
}
foreach net {vtune b0 b1 b2 b3 b4 ib en fast} {
    set x [track_x $net left]
    set y2 $track_top($net,left)
    pin $net metal3 [expr {$x-0.3}] [expr {$y2-0.6}] [expr {$x+0.3}] $y2
}
set edge [channel_end]
foreach x [list [expr {-$edge}] [expr {$edge-1.0}]] {
    pin vdd metal2 $x $vdd_bottom [expr {$x+1.0}] $vdd_top
    pin vss metal2 $x $ground_bottom [expr {$x+1.0}] $ground_top
}

puts "vco: writing GDS and .mag"
select top cell
cd $out
writeall force
gds write vco.gds
puts "vco: wrote $out/vco.gds"
quit -noprompt
