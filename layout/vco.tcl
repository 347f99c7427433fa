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

# Draw contacts with their landing pads
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.205}] [expr {$y-0.205}] [expr {$x+0.205}] [expr {$y+0.205}]
    rect metal3 [expr {$x-0.3}] [expr {$y-0.205}] [expr {$x+0.3}] [expr {$y+0.205}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

proc via4 {x y} {
    rect metal4 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}]
    rect metal5 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}]
    rect via4 [expr {$x-0.7}] [expr {$y-0.7}] [expr {$x+0.7}] [expr {$y+0.7}]
}

# Assign channel tracks, one a net and side
set track_pitch 1.4
set tracks(left) {outp vss vdd s0p s1p s2p s3p s4p b0 b1 b2 b3 b4 chanp vtf vtune chanbias half tail foot gate ib en fast}
set tracks(right) {outn vss vdd s0n s1n s2n s3n s4n chann chanbias half}
set column_edge 22.0
set wide_trunk 3.0

proc track_x {net side} {
    global tracks track_pitch column_edge wide_trunk
    set index [lsearch $tracks($side) $net]
    if {$index < 0} { error "no $side track for $net" }
    set offset [expr {$column_edge + 1.0 + $wide_trunk + 1.0 + $index * $track_pitch}]
    if {$index == 0} { set offset [expr {$column_edge + 1.0 + $wide_trunk / 2.0}] }
    if {$side eq "left"} { return [expr {-$offset}] }
    return $offset
}

# Record taps, so each trunk spans its own
proc tap {net side y} {
    global taps
    lappend taps([list $net $side]) $y
}

# Run a second metal stub out to a track
proc stub2 {net side x y {height 0.41}} {
    set xt [track_x $net $side]
    rect metal2 $x [expr {$y-$height/2}] $xt [expr {$y+$height/2}]
    via2 $xt $y
    tap $net $side $y
}

# Run a fourth metal stub out to a track
proc stub4 {net side x y} {
    set xt [track_x $net $side]
    rect metal4 $x [expr {$y-0.3}] $xt [expr {$y+0.3}]
    via3 $xt $y
    tap $net $side $y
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

proc column_x {g cx k} {
    return [expr {$cx + ($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc finger_x {g cx i} {
    return [expr {$cx + ($i - ([dict get $g nf] - 1) / 2.0) * [dict get $g pitch]}]
}

# Join columns on a second metal bus
proc bus {g cx y columns net side {height 0.41}} {
    set xs {}
    foreach k $columns {
        set x [column_x $g $cx $k]
        via1 $x $y
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    rect metal2 $x1 [expr {$y-$height/2}] $x2 [expr {$y+$height/2}]
    if {$side eq "left"} { stub2 $net left $x1 $y $height } else { stub2 $net right $x2 $y $height }
}

# Join the gate pads on first metal
proc gate {g cx cy net side} {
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
    set yg [expr {$cy + $w/2.0 + $pad + 0.15}]
    via1 $xg $yg
    if {$side eq "left"} { stub2 $net left $xg $yg } else { stub2 $net right $xg $yg }
}

# Draw one transistor with its buses, gate and well tie
proc mos {device name w l nf cx cy drain gate_net source sides {well ""}} {
    set g [mos_geometry $device $w $l $nf]
    set params [defaults $device w $w l $l nf $nf topc 1 botc 1]
    if {$well ne ""} { dict set params viagb 100 }
    place $device $name $cx $cy [dict get $g hx] [dict get $g hy] $params
    lassign $sides drain_side gate_side source_side well_side
    set even {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { lappend even $k } else { lappend odd $k }
    }
    if {$drain eq $source} {
        bus $g $cx $cy [concat $even $odd] $drain $drain_side
    } elseif {$w < 2.0} {
        bus $g $cx [expr {$cy + 0.25}] $odd $drain $drain_side 0.32
        bus $g $cx [expr {$cy - 0.25}] $even $source $source_side 0.32
    } else {
        bus $g $cx [expr {$cy + $w/4.0}] $odd $drain $drain_side
        bus $g $cx [expr {$cy - $w/4.0}] $even $source $source_side
    }
    if {![dict get $g intc]} { pads $g $cx $cy $l }
    gate $g $cx $cy $gate_net $gate_side
    if {$well ne ""} {
        set yw [expr {$cy - [dict get $g hy]}]
        via1 $cx $yw
        if {$well_side eq "left"} {
            stub2 $well left $cx $yw
        } else {
            stub2 $well right $cx $yw
        }
    }
    return [expr {2 * [dict get $g hy]}]
}

# Draw a cross-coupled pair as one common-centroid row of fingers with end dummies
proc pair {device w l pattern cy a_drain b_drain common} {
    set g [mos_geometry $device $w $l 1]
    set pitch [expr {2 * [dict get $g hx]}]
    set count [expr {[string length $pattern] + 2}]
    set x0 [expr {-($count - 1) / 2.0 * $pitch}]
    set pad [dict get $g pad]
    set yg [expr {$w/2.0 + $pad + 0.15}]
    set tie [expr {[dict get $g pfet] ? "vdd" : "vss"}]
    set drain_x(A) {}
    set drain_x(B) {}
    set source_x {}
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
        pads $g $cx $cy $l
        if {$role eq "D"} {
            # Dummy: both terminals and gate joined on first metal and tied to the guard ring
            rect metal1 [expr {$left-0.115}] [expr {$cy+$w/2.0-0.3}] [expr {$right+0.115}] [expr {$cy+$w/2.0+$pad+0.23}]
            set side [expr {$i == 0 ? "left" : "right"}]
            set ring [expr {$i == 0 ? $cx - [dict get $g hx] : $cx + [dict get $g hx]}]
            set edge [expr {$i == 0 ? $ring - 0.16 : $ring + 0.16}]
            rect metal1 $edge [expr {$cy-1.0}] [expr {$i == 0 ? $right : $left}] [expr {$cy+1.0}]
            rect metal1 [expr {$ring-0.16}] [expr {$cy-1.0}] [expr {$ring+0.16}] [expr {$cy+1.6}]
            via1 $ring [expr {$cy+1.2}]
            stub2 $tie $side $ring [expr {$cy+1.2}]
            continue
        }
        lappend source_x $left
        lappend drain_x($role) $right
        via1 $left $cy
        if {$role eq "A"} {
            via1 $right [expr {$cy-2.5}]
            via1 $cx [expr {$cy+$yg}]
            rect metal2 [expr {$cx-0.16}] [expr {$cy+2.5}] [expr {$cx+0.16}] [expr {$cy+$yg}]
        } else {
            via1 $right [expr {$cy+2.5}]
            via1 $cx [expr {$cy-$yg}]
            rect metal2 [expr {$cx-0.16}] [expr {$cy-$yg}] [expr {$cx+0.16}] [expr {$cy-2.5}]
        }
    }
    set x1 [expr {$x0 + $pitch - 0.5}]
    set x2 [expr {$x0 + ($count - 2) * $pitch + 0.5}]
    rect metal2 $x1 [expr {$cy-0.205}] $x2 [expr {$cy+0.205}]
    rect metal2 $x1 [expr {$cy-2.705}] $x2 [expr {$cy-2.295}]
    rect metal2 $x1 [expr {$cy+2.295}] $x2 [expr {$cy+2.705}]
    stub2 $common left $x1 $cy
    stub2 $a_drain left $x1 [expr {$cy-2.5}]
    stub2 $b_drain right $x2 [expr {$cy+2.5}]
    return [expr {2 * [dict get $g hy]}]
}

# Draw a resistor as straight bars in series
proc resistor {name w length bars cx cy end_a end_b side} {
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
    set yb [expr {$bars % 2 == 0 ? $top - 0.5 : $bottom}]
    via1 $xa $ya
    via1 $xb $yb
    if {$side eq "left"} {
        stub2 $end_a left $xa $ya
        stub2 $end_b left $xb $yb
    } else {
        stub2 $end_a right $xb $ya
        stub2 $end_b right $xb $yb
        rect metal2 $xa [expr {$ya-0.205}] $xb [expr {$ya+0.205}]
    }
    return [expr {2 * $hy}]
}

# Draw a column of MIM plates with its top plate pin above and bottom plate pin below
proc capacitor {name w plates cx cy top_net bottom_net side {both_below 0}} {
    set device sky130_fd_pr__cap_mim_m3_1
    set width [expr {$w + 1.86}]
    set height [expr {$plates * ($w + 1.6) - 1.6 + 0.4}]
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}[defaults $device w $w l $w ny $plates]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$cx - ($bx1 + $bx2) / 400.0}]
    set dy [expr {$cy - ($by1 + $by2) / 400.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [grid [expr {abs($dx)}]]um
    move [expr {$dy < 0 ? "s" : "n"}] [grid [expr {abs($dy)}]]um
    select clear
    set xm [expr {$cx - 0.73}]
    set strip1 [expr {$cx + $width/2.0 - 0.52}]
    set strip2 [expr {$cx + $width/2.0}]
    set top [expr {$cy + $height/2.0 - 0.2}]
    set bottom [expr {$cy - $height/2.0 + 0.2}]
    rect metal4 $strip1 [expr {$bottom-1.9}] $strip2 $bottom
    set yb [expr {$bottom - 1.6}]
    if {$both_below && $side eq "left"} {
        rect metal4 [expr {$xm-0.26}] [expr {$bottom-3.1}] [expr {$xm+0.26}] [expr {$bottom+1.0}]
        set yt [expr {$bottom - 2.8}]
    } elseif {$both_below} {
        # Seen from the right the pins swap rows, so neither stub crosses the other's riser
        rect metal4 [expr {$xm-0.26}] [expr {$bottom-1.9}] [expr {$xm+0.26}] [expr {$bottom+1.0}]
        rect metal4 $strip1 [expr {$bottom-3.1}] $strip2 $bottom
        set yt [expr {$bottom - 1.6}]
        set yb [expr {$bottom - 2.8}]
    } else {
        rect metal4 [expr {$xm-0.4}] [expr {$top-1.0}] [expr {$xm+0.4}] [expr {$top+1.9}]
        set yt [expr {$top + 1.6}]
    }
    if {$side eq "left"} {
        stub4 $top_net left $xm $yt
        stub4 $bottom_net left $strip2 $yb
    } else {
        stub4 $top_net right $xm $yt
        stub4 $bottom_net right $strip1 $yb
    }
    return [expr {$height + 4.0}]
}

puts "vco: cross-coupled pairs and tail"

# Stack rows down the device column
set y -6.0
set gap 2.0
proc next {height} {
    global y gap
    set centre [expr {$y - $height / 2.0}]
    set y [expr {$y - $height - $gap}]
    return $centre
}
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt


mos $nfet xm6 8 0.15 7 0 [next 9.6] foot en vss {left left right}
mos $nfet xm5 10 0.5 16 0 [next 11.6] tail gate foot {left left left}
pair $nfet_lvt 8 0.15 ABBAABBAABBAAB [next 9.6] outp outn tail
pair $pfet_lvt 7.5 0.35 ABBAABBABAABBAAB [next 9.2] outp outn vdd

puts "vco: bank"

# List each bit: switch fingers, pull-down width, resistor bars and bar length
set bits {
    0 3 1  4 25
    1 6 1  4 25
    2 12 1 4 19
    3 24 2 2 19
    4 48 4 1 19
}

# Name the devices of each bit
set switch(0) {xm13 xm14 xr10 xr11}
set switch(1) {xm15 xm16 xr20 xr21}
set switch(2) {xm17 xm18 xr30 xr31}
set switch(3) {xm19 xm20 xr40 xr41}
set switch(4) {xm21 xm22 xr50 xr51}

# Mirror each bit about the tank axis, smallest bit nearest the pairs
foreach {bit fingers pulldown bars bar} $bits {
    lassign $switch($bit) name_switch name_pulldown name_p name_n
    mos $nfet $name_switch 8 0.15 $fingers 0 [next 9.6] s${bit}p b$bit s${bit}n {left left right}
    mos $nfet $name_pulldown $pulldown 0.15 1 0 [next [expr {$pulldown + 1.6}]] s${bit}p b$bit vss {left left right}
    set cy [next [expr {$bar + 5.3}]]
    resistor $name_p 0.35 [expr {$bars * $bar}] $bars -8.0 $cy outp s${bit}p left
    resistor $name_n 0.35 [expr {$bars * $bar}] $bars 8.0 $cy outn s${bit}n right
}

puts "vco: varactors and channel bias"
set cy [next 16.4]
resistor xr3 1.41 11.04 1 -8.0 $cy chanbias chanp left
resistor xr4 1.41 11.04 1 8.0 $cy chanbias chann right
mos $pfet xm9 8 0.18 75 0 [next 9.7] chanp vtf chanp {left left left left} vdd
mos $pfet xm10 8 0.18 75 0 [next 9.7] chanp vtf chanp {left left left left} vdd
mos $pfet xm11 8 0.18 75 0 [next 9.7] chann vtf chann {right left right right} vdd
mos $pfet xm12 8 0.18 75 0 [next 9.7] chann vtf chann {right left right right} vdd
resistor xr2 2.85 7.52 1 0 [next 12.9] vtune vtf left
mos $pfet xm30 8 0.18 5 0 [next 9.7] vss half chanbias {right left left right} vdd
resistor xr5 0.35 4 1 0 [next 9.3] vdd chanbias right
resistor xr6 0.35 40 2 0 [next 25.3] vdd half right
resistor xr7 0.35 35 2 0 [next 22.8] half vss left

puts "vco: bias input"
mos $nfet_lvt xm8 10 0.15 1 0 [next 11.6] ib fast gate {left left left}
mos $nfet xm7 1 0.5 1 0 [next 2.6] ib ib vss {left left right}
resistor xr1 0.35 800 16 0 [next 55.3] ib gate left
set column_bottom $y

puts "vco: capacitors"
set left_x [expr {[track_x fast left] - 2.0}]
set right_x [expr {[track_x half right] + 2.0}]
proc cap_column {x side start list} {
    set yc $start
    foreach {name w plates top bottom} $list {
        set height [expr {$plates * ($w + 1.6) - 1.6 + 0.4 + 4.0}]
        set half_width [expr {($w + 1.86) / 2.0}]
        set cx [expr {$side eq "left" ? $x - $half_width : $x + $half_width}]
        set mode $side
        capacitor $name $w $plates $cx [expr {$yc - $height / 2.0}] $top $bottom $mode
        set yc [expr {$yc - $height - 1.0}]
    }
    return $yc
}
cap_column $left_x left -22.0 {
    xc10 5.64 1 outp s0p
    xc20 8.04 1 outp s1p
    xc30 11.43 1 outp s2p
    xc40 16.22 1 outp s3p
    xc50 23.0 1 outp s4p
    xc3 25.67 3 outp chanp
    xc1 27.24 2 gate vss
}
cap_column $right_x right -22.0 {
    xc11 5.64 1 outn s0n
    xc21 8.04 1 outn s1n
    xc31 11.43 1 outn s2n
    xc41 16.22 1 outn s3n
    xc51 23.0 1 outn s4n
    xc4 25.67 3 outn chann
}

# Place the filter plates of half with their pins below
set height [expr {11 * 31.6 - 1.6 + 0.4}]
set cy [expr {$column_bottom + 8.0 + $height / 2.0}]
capacitor xc5a 30 11 [expr {$left_x - 33.0 - 15.93}] $cy half vss left 1
capacitor xc5b 30 11 [expr {$right_x + 33.0 + 15.93}] $cy half vss right 1

puts "vco: trunks and straps"
set strap [expr {$column_bottom - 2.0}]
foreach net {vss vdd chanbias half} {
    set xl [track_x $net left]
    set xr [track_x $net right]
    rect metal4 [expr {$xl-0.3}] [expr {$strap-0.3}] [expr {$xr+0.3}] [expr {$strap+0.3}]
    via3 $xl $strap
    via3 $xr $strap
    tap $net left $strap
    tap $net right $strap
    set strap [expr {$strap - 1.4}]
}
foreach key [array names taps] {
    lassign $key net side
    set x [track_x $net $side]
    set y1 [expr {[tcl::mathfunc::min {*}$taps($key)] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$taps($key)] + 0.3}]
    set half_width [expr {$net in {outp outn} ? $wide_trunk / 2.0 : 0.3}]
    rect metal3 [expr {$x-$half_width}] $y1 [expr {$x+$half_width}] $y2
    set trunk_top($net,$side) $y2
}

puts "vco: outputs toward the coil and port labels"
foreach {net side} {outp left outn right} {
    set x [track_x $net $side]
    set y2 $trunk_top($net,$side)
    rect metal3 [expr {$x-1.5}] $y2 [expr {$x+1.5}] [expr {$y2+4.5}]
    foreach dx {-1.0 0.0 1.0} { via3 [expr {$x+$dx}] [expr {$y2+3.5}] }
    rect metal4 [expr {$x-1.5}] [expr {$y2+2.0}] [expr {$x+1.5}] [expr {$y2+5.0}]
    via4 $x [expr {$y2 + 3.5}]
    rect metal5 [expr {$x-2.0}] [expr {$y2+2.6}] [expr {$x+2.0}] [expr {$y2+12.0}]
    box [grid [expr {$x-2.0}]]um [grid [expr {$y2+10.0}]]um [grid [expr {$x+2.0}]]um [grid [expr {$y2+12.0}]]um
    label $net c metal5
    port make
}
foreach net {vtune b0 b1 b2 b3 b4 ib en fast vdd vss} {
    set x [track_x $net left]
    set y2 $trunk_top($net,left)
    box [grid [expr {$x-0.3}]]um [grid [expr {$y2-0.6}]]um [grid [expr {$x+0.3}]]um [grid $y2]um
    label $net c metal3
    port make
}

puts "vco: writing GDS and .mag"
select top cell
cd $out
writeall force
gds write vco.gds
puts "vco: wrote $out/vco.gds"
quit -noprompt
