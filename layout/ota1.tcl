# device sizes as on the sheets: model, total width, length and fingers (um)
set size {
    MB1  {pmos 18 3 3}
    MB2  {pmos 18 3 3}
    MB3  {nmos 15 8 1}
    MB4  {pmos 18 3 3}
    MB5  {nmos 15 8 1}
    MT   {pmos 90 3 15}
    M1   {pmos 120 3 12}
    M2   {pmos 120 3 12}
    M3   {nmos 90 8 6}
    M4   {nmos 90 8 6}
    M5   {nmos 40 1 4}
    M6   {nmos 40 1 4}
    M7   {pmos 80 0.5 8}
    M8   {pmos 80 0.5 8}
    M9   {pmos 9 3 2}
    M10  {pmos 56 4.5 14}
    M11  {pmos 9 3 2}
    M12  {pmos 56 4.5 14}
    R1   {rppd 0.5 250.5}
    R2   {rppd 0.5 211.5}
    R3   {rhigh 0.5 16.8}
    R4   {rhigh 0.5 11}
    bn.M1 {pmos 2.5 1 1}
    bn.M2 {pmos 2.5 1 1}
    bn.M3 {nmos 1 4 1}
    bn.M4 {nmos 1 4 1}
    bn.M5 {pmos 10.8 3 1}
    bn.M6 {nmos 1.2 1.2 1}
    bp.M1 {nmos 0.5 0.13 1}
    bp.M2 {nmos 0.5 0.13 1}
    bp.M3 {pmos 4 1 1}
    bp.M4 {pmos 4 1 1}
    bp.M5 {nmos 15 8 1}
    sw.n {nmos 0.15 0.13 1}
    sw.p {pmos 0.3 0.13 1}
    C1   {cmim 14 14}
    C2   {cmim 14 14}
    C3   {cmim 7 7}
    C4   {cmim 7 7}
    C5   {cmim 7 7}
    C6   {cmim 7 7}
}

# drawing rules of this script (um)
set gap 1.0
set well_gap 4.0
set pitch 0.6
set drop 0.6
set tap_zone 1.4
set gate_zone 1.2
set margin 0.6
set resistor_segments 15
set resistor_pitch 1.2
set riser_pitch 0.8
set cross_reach 0.7

set partner {foldp foldn outp outn sp sn inp inn gnp gnn gnp_b gnn_b gpp gpn
    gpp_b gpn_b x1_tail x2_tail x1_mirror x2_mirror x3_tail x4_tail x3_mirror
    x4_mirror x5_tpa x5_tna x5_tpb x5_tnb}

set ports {vdd vss inp inn outp outn ibias foldp foldn p1 p1b p2 p2b refp refn
    gnp gnp_b gnn gnn_b gpp gpp_b gpn gpn_b ctrl ctrl_b}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generator cells

proc finger_width {key} {
    lassign [dict get $::size $key] model w l nf
    return [expr {$w / double($nf)}]
}

# magic refuses a second copy of a cell on top of the first, so every new
# device is parked at its own spot before it is measured
proc generate {inst model params} {
    incr ::parked
    set px [expr {$::parked * 500}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$model $inst {*}$params
    set def [instance list celldef $inst]
    select cell $inst
    delete
    getcell $def child 0 0 parent ${px}um -2000um
    identify $inst
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set inner [list [expr {$x1 - $px}] [expr {$y1 + 2000}] [expr {$x2 - $px}] [expr {$y2 + 2000}]]
    dict set ::cells $inst [dict create inner $inner width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
}

# the origin of the generator's drawing goes to x, y
proc put {inst x y} {
    set inner [dict get $::cells $inst inner]
    select cell $inst
    move to [snap [expr {$x + [lindex $inner 0]}]]um [snap [expr {$y + [lindex $inner 1]}]]um
    select clear
}

# the generator's own gate vias come within 0.15 um of the source and drain
# Metal2, so gates are drawn without them and dropped to a via below
proc mos {inst model w l nf conn} {
    set type [expr {$model eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    generate $inst $type [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 \
        conn_gates $conn viagate 0 viasrc 100 viadrn 100]
    dict set ::cells $inst model $model
    dict set ::cells $inst w $w
    dict set ::cells $inst l $l
    dict set ::cells $inst nf $nf
}

# row items: a transistor with alternating source and drain strips, or an
# array with a net for every strip and finger gate
proc transistor {inst key source drain gate {flip 0}} {
    lassign [dict get $::size $key] model w l nf
    mos $inst $model [finger_width $key] $l $nf 1
    # an even finger count reads the same both ways, so only an odd one flips
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k + $flip * ($nf % 2)) % 2 ? $drain : $source}]
    }
    dict set ::cells $inst strips $strips
    dict set ::cells $inst gates [list $gate]
    dict set ::cells $inst flip $flip
    return $inst
}

proc array_of {inst model w l strips gates} {
    mos $inst $model $w $l [expr {[llength $strips] - 1}] [expr {[llength $gates] == 1}]
    dict set ::cells $inst strips $strips
    dict set ::cells $inst gates $gates
    return $inst
}

proc dummy {key net} {
    lassign [dict get $::size $key] model w l nf
    set inst dummy_[incr ::dummies]
    return [array_of $inst $model [finger_width $key] $l [list $net $net] [list $net]]
}

# two devices of one size in a common centroid, finger by finger: drain
# strips alternate between the two and the first drain takes both ends, so
# the fingers run ABBA ABBA and the first drain has one strip more
proc centroid {inst first second source gate {fingers ""}} {
    lassign $first key_a drain_a
    lassign $second key_b drain_b
    if {[dict get $::size $key_a] ne [dict get $::size $key_b]} {
        error "$key_a and $key_b differ in size, so they cannot share a centroid"
    }
    lassign [dict get $::size $key_a] model w l nf
    if {$fingers ne ""} {set nf $fingers}
    if {$nf % 2} {error "$key_a has $nf fingers, and a centroid needs an even count"}
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k} {lappend strips $source}
        lappend strips [expr {$k % 2 ? $drain_b : $drain_a}]
    }
    return [array_of $inst $model [finger_width $key_a] $l $strips [list $gate]]
}

# fingers in pairs that share a drain, one pair pattern letter each
proc paired {pattern nets source} {
    set strips [list $source]
    set gates {}
    foreach letter [split $pattern ""] {
        lassign [dict get $nets $letter] drain gate
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    return [list $strips $gates]
}

# placement

proc pin {channel net x y side} {
    lappend ::pins [list $channel $net [snap $x] [snap $y] $side]
}

proc row_width {items} {
    set total 0
    set first 1
    foreach item $items {
        if {[lindex $item 0] eq "well"} {
            if {!$first} {set total [expr {$total + $::well_gap - $::gap}]}
            continue
        }
        set total [expr {$total + [dict get $::cells $item width] + $::gap}]
        set first 0
    }
    return [expr {$total - $::gap}]
}

proc place_row {index items y} {
    global gap drop
    set x [expr {-[row_width $items] / 2.0}]
    set top $y
    set groups {}
    set well ""
    set first 1
    foreach item $items {
        if {[lindex $item 0] eq "well"} {
            if {!$first} {set x [expr {$x + $::well_gap - $gap}]}
            set well [lindex $item 1]
            lappend groups [list $well $x $x]
            continue
        }
        set first 0
        set cell [dict get $::cells $item]
        set width [dict get $cell width]
        set w [dict get $cell w]
        set l [dict get $cell l]
        set nf [dict get $cell nf]
        set origin_x [expr {$x + $width / 2.0}]
        set origin_y [expr {$y - [lindex [dict get $cell inner] 1]}]
        put $item $origin_x $origin_y
        set top [expr {max($top, $y + [dict get $cell height])}]
        if {$groups eq ""} {lappend groups [list $well $x $x]}
        lset groups end 2 [expr {$x + $width}]

        set step [expr {$l + 0.38}]
        set k 0
        foreach net [dict get $cell strips] {
            set sx [expr {$origin_x + ($k - $nf / 2.0) * $step}]
            set sy [expr {$origin_y + 0.1}]
            # narrow devices get more Metal1 on each contact for its minimum area
            if {$w < 0.5} {
                rect metal1 [expr {$sx - 0.15}] [expr {$sy - 0.05}] [expr {$sx + 0.15}] [expr {$sy + 0.35}]
            }
            pin [expr {$index + 1}] $net $sx $sy up
            incr k
        }

        set gates [dict get $cell gates]
        set gate_y [expr {[lindex [dict get $cell inner] 1] + 0.15}]
        if {[llength $gates] == 1} {
            set fingers [list [expr {[dict exists $cell flip] && [dict get $cell flip] ? ($nf - 1) / 2 : $nf / 2}]]
        } else {
            set fingers {}
            for {set k 0} {$k < $nf} {incr k} {lappend fingers $k}
        }
        foreach k $fingers net $gates {
            set gx [expr {$origin_x + ($k + 0.5 - $nf / 2.0) * $step}]
            set gy [expr {$origin_y + $gate_y}]
            set vy [expr {$gy - $drop}]
            rect metal1 [expr {$gx - 0.1}] $vy [expr {$gx + 0.1}] $gy
            square via1 $gx $vy 0.15
            pin $index $net $gx $vy down
        }
        set x [expr {$x + $width + $gap}]
    }
    dict set ::rows $index [dict create bottom $y top $top groups $groups]
    return $top
}

# channels hold a tap strip at the bottom, then the tracks: lowest for the
# nets that only the row below reaches, highest for those of the row above
proc declare {channel net side} {
    dict lappend ::declared $channel [list $net $side]
}

proc counterpart {net} {
    if {[dict exists $::partner $net]} {return [dict get $::partner $net]}
    foreach {p n} $::partner {
        if {$n eq $net} {return $p}
    }
    return ""
}

# the two halves of a pair take two neighbouring tracks and change places
# where they cross, so each half sees both neighbours over the same length
proc assign_slots {index} {
    set below {}
    set above {}
    if {[dict exists $::declared $index]} {
        foreach entry [dict get $::declared $index] {
            lassign $entry net side
            if {$side eq "up"} {lappend below $net} else {lappend above $net}
        }
    }
    set nets [lsort -unique [concat $below $above]]
    set ranked {}
    foreach net $nets {
        set other [counterpart $net]
        if {$other ne "" && $other in $nets} {
            if {![dict exists $::partner $net]} continue
            set group [list $net $other]
        } else {
            set group [list $net]
        }
        set up 0
        set down 0
        foreach member $group {
            if {$member in $below} {set up 1}
            if {$member in $above} {set down 1}
        }
        lappend ranked [list [expr {$up && $down ? 1 : ($up ? 0 : 2)}] $group]
    }
    set slot 0
    foreach item [lsort -integer -index 0 $ranked] {
        set group [lindex $item 1]
        foreach member $group {dict set ::slot_of [list $index $member] $slot}
        if {[llength $group] == 2} {dict set ::pair_in [list $index [lindex $group 0]] [lindex $group 1]}
        incr slot [llength $group]
    }
    dict set ::slot_count $index $slot
}

proc channel_height {index} {
    set count [expr {[dict exists $::slot_count $index] ? [dict get $::slot_count $index] : 0}]
    return [expr {$::tap_zone + $count * $::pitch + $::gate_zone + $::margin}]
}

proc slot_y {channel slot} {
    return [expr {[dict get $::channel_bottom $channel] + $::tap_zone + ($slot + 0.5) * $::pitch}]
}

# the p half runs low left of the crossing and the n half low right of it
proc paired_in {channel net} {
    if {[dict exists $::pair_in [list $channel $net]]} {return [list $net [dict get $::pair_in [list $channel $net]]]}
    set other [counterpart $net]
    if {$other ne "" && [dict exists $::pair_in [list $channel $other]]} {return [list $other $net]}
    return ""
}

proc track_y {channel net x} {
    set slot [dict get $::slot_of [list $channel $net]]
    set pair [paired_in $channel $net]
    if {$pair ne ""} {
        set cross [dict get $::cross [list $channel [lindex $pair 0]]]
        set low [expr {$net eq [lindex $pair 0] ? $x < $cross : $x > $cross}]
        if {!$low} {incr slot}
    }
    return [slot_y $channel $slot]
}

# taps and wells

proc tap_strip {channel net x1 x2 type} {
    set y [expr {[dict get $::channel_bottom $channel] + 0.4}]
    if {$type eq "n"} {
        rect nsd $x1 $y $x2 [expr {$y + 0.6}]
        rect nsc [expr {$x1 + 0.15}] [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
    } else {
        rect psd $x1 $y $x2 [expr {$y + 0.6}]
        rect psc [expr {$x1 + 0.15}] [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
    }
    foreach {end out} [list $x1 [expr {$x1 - 0.5}] $x2 [expr {$x2 + 0.5}]] {
        rect metal1 [expr {min($end, $out) - 0.15}] [expr {$y + 0.15}] [expr {max($end, $out) + 0.15}] [expr {$y + 0.45}]
        square via1 $out [expr {$y + 0.3}] 0.15
        pin $channel $net $out [expr {$y + 0.3}] up
    }
}

# wires from every pin to its track, and risers between channels
proc stub {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# vertical extent of a stub, taking either track of a pair
proc stub_span {channel net y side} {
    set slot [dict get $::slot_of [list $channel $net]]
    set low [slot_y $channel $slot]
    set high [expr {[paired_in $channel $net] ne "" ? [slot_y $channel [expr {$slot + 1}]] : $low}]
    if {$side eq "down"} {
        return [list [expr {$low - 0.15}] [expr {max($y, $high)}]]
    }
    return [list [expr {min($y, $low)}] [expr {$high + 0.15}]]
}

# each pair crosses at the free spot nearest the middle, clear of every stub
# and of the pair's own risers from the caps
proc choose_crossings {} {
    global cross_reach
    dict for {key other} $::pair_in {
        lassign $key channel net
        set reach {}
        foreach pin $::pins {
            lassign $pin pin_channel pin_net x
            if {$pin_channel != $channel} continue
            if {$pin_net eq $net} {lappend reach $x}
            if {$pin_net eq $other} {lappend reach [expr {-$x}]}
        }
        set reach [lsort -real $reach]
        if {[lindex $reach end] <= -0.36 || [lindex $reach 0] >= 0.36} {
            dict set ::cross $key 0.0
            dict set ::one_side $key [expr {[lindex $reach 0] < 0 ? -1 : 1}]
            continue
        }
        set slot [dict get $::slot_of $key]
        set band_low [expr {[slot_y $channel $slot] - 0.36}]
        set band_high [expr {[slot_y $channel [expr {$slot + 1}]] + 0.36}]
        set blocked {}
        foreach pin $::pins {
            lassign $pin pin_channel pin_net x y side
            if {$pin_channel != $channel} continue
            if {$side eq "riser"} {
                if {$pin_net ni [list $net $other]} continue
                set span [list [expr {$band_low - 1}] [expr {$band_high + 1}]]
            } else {
                set span [stub_span $channel $pin_net $y $side]
            }
            if {[lindex $span 0] < $band_high && $band_low < [lindex $span 1]} {lappend blocked $x}
        }
        for {set k 0} {1} {incr k} {
            set x [snap [expr {($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.1}]]
            set free 1
            foreach used $blocked {
                if {abs($used - $x) < $cross_reach + 0.51} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set ::cross $key $x
    }
}

# the p half steps up on Metal2 at the crossing, and the n half steps down
# beside it and passes under on Metal1
proc pair_track {channel p n xs} {
    global cross_reach
    set cross [dict get $::cross [list $channel $p]]
    set slot [dict get $::slot_of [list $channel $p]]
    set low_y [slot_y $channel $slot]
    set high_y [slot_y $channel [expr {$slot + 1}]]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set step $cross_reach

    set left [expr {$first < $cross}]
    set right [expr {$last > $cross}]
    if {$left} {
        set end [expr {$right ? $cross + 0.15 : $last + 0.25}]
        rect metal3 [expr {$first - 0.25}] [expr {$low_y - 0.15}] $end [expr {$low_y + 0.15}]
    }
    if {$right} {
        set start [expr {$left ? $cross - 0.15 : $first - 0.25}]
        rect metal3 $start [expr {$high_y - 0.15}] [expr {$last + 0.25}] [expr {$high_y + 0.15}]
    }
    if {$left && $right} {
        square via2 $cross $low_y 0.15
        square via2 $cross $high_y 0.15
        stub metal2 $cross $low_y $high_y 0.1
    }
    set label_x [expr {$first - 0.2}]
    dict set ::label_at $p [list metal3 $label_x [expr {$left ? $low_y : $high_y}]]

    set first [expr {-[lindex $xs end]}]
    set last [expr {-[lindex $xs 0]}]
    set left [expr {$first < $cross}]
    set right [expr {$last > $cross}]
    if {$left} {
        set end [expr {$right ? $cross - $step + 0.15 : $last + 0.25}]
        rect metal3 [expr {$first - 0.25}] [expr {$high_y - 0.15}] $end [expr {$high_y + 0.15}]
    }
    if {$right} {
        set start [expr {$left ? $cross + $step - 0.15 : $first - 0.25}]
        rect metal3 $start [expr {$low_y - 0.15}] [expr {$last + 0.25}] [expr {$low_y + 0.15}]
    }
    if {$left && $right} {
        square via2 [expr {$cross - $step}] $high_y 0.15
        stub metal2 [expr {$cross - $step}] $low_y $high_y 0.1
        square via1 [expr {$cross - $step}] $low_y 0.15
        rect metal1 [expr {$cross - $step}] [expr {$low_y - 0.1}] [expr {$cross + $step}] [expr {$low_y + 0.1}]
        square via1 [expr {$cross + $step}] $low_y 0.15
        square via2 [expr {$cross + $step}] $low_y 0.15
        stub metal2 [expr {$cross + $step}] [expr {$low_y - 0.25}] [expr {$low_y + 0.25}] 0.15
    }
    dict set ::label_at $n [list metal3 [expr {$first - 0.2}] [expr {$left ? $high_y : $low_y}]]
}

proc route {} {
    global pins
    set tracks {}
    set stubs {}
    foreach pin $pins {
        lassign $pin channel net x y side
        set ty [track_y $channel $net $x]
        switch $side {
            up {
                stub metal2 $x $y [expr {$ty + 0.15}] 0.1
                square via2 $x $ty 0.15
            }
            down {
                stub metal2 $x $y [expr {$ty - 0.15}] 0.1
                square via2 $x $ty 0.15
            }
            riser {
                stub metal4 $x $y [expr {$ty - 0.15}] 0.15
                square via3 $x $ty 0.15
            }
        }
        dict lappend tracks [list $channel $net] $x
        if {$side ne "riser"} {
            dict lappend stubs [list $channel $net] [list $x [expr {min($y, $ty) - 0.15}] [expr {max($y, $ty) + 0.15}]]
        }
    }

    # two stubs of one net closer than the Metal2 space are filled in between
    dict for {key spans} $stubs {
        foreach a $spans {
            foreach b $spans {
                lassign $a xa a1 a2
                lassign $b xb b1 b2
                if {$xb <= $xa || $xb - $xa >= 0.51} continue
                set low [expr {max($a1, $b1)}]
                set high [expr {min($a2, $b2)}]
                if {$high < $low + 0.3 && $low - $high < 0.51} {
                    set middle [expr {($low + $high) / 2.0}]
                    set low [expr {min($low, $middle - 0.15)}]
                    set high [expr {max($high, $middle + 0.15)}]
                }
                if {$high > $low} {rect metal2 [expr {$xa - 0.1}] $low [expr {$xb + 0.1}] $high}
            }
        }
    }

    set channels_of {}
    set pin_xs {}
    set taken {}
    dict for {key xs} $tracks {
        lassign $key channel net
        dict lappend channels_of $net $channel
        dict lappend pin_xs $net {*}$xs
    }
    foreach pin $pins {
        lassign $pin channel net x y side
        if {$side eq "riser"} {
            lappend taken [list $x [expr {[track_y $channel $net $x] - 0.15}] [expr {$y + 0.15}]]
        }
    }
    dict for {key cross} $::cross {
        if {[dict exists $::one_side $key]} continue
        lassign $key channel net
        set slot [dict get $::slot_of $key]
        set low [expr {[slot_y $channel $slot] - 0.15}]
        set high [expr {[slot_y $channel [expr {$slot + 1}]] + 0.15}]
        foreach offset [list -$::cross_reach 0 $::cross_reach] {
            lappend taken [list [expr {$cross + $offset}] $low $high]
        }
    }

    # risers come in mirror images: a pair's halves at x and -x, and any
    # other net either on the middle line or at both x and -x, each at the
    # free columns nearest the middle of the pins
    set groups {}
    set grouped {}
    dict for {net channels} $channels_of {
        if {[llength $channels] < 2 || $net in $grouped} continue
        set other [counterpart $net]
        if {$other ne "" && [dict exists $channels_of $other] && [llength [dict get $channels_of $other]] > 1} {
            set group [expr {[dict exists $::partner $net] ? [list $net $other] : [list $other $net]}]
        } else {
            set group [list $net]
        }
        lappend groups $group
        lappend grouped {*}$group
    }
    foreach group $groups {
        set spans {}
        foreach net $group {
            set ys {}
            foreach channel [dict get $channels_of $net] {
                set slot [dict get $::slot_of [list $channel $net]]
                lappend ys [slot_y $channel $slot]
                if {[paired_in $channel $net] ne ""} {lappend ys [slot_y $channel [expr {$slot + 1}]]}
            }
            set ys [lsort -real $ys]
            lappend spans [list [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]]
        }
        set net [lindex $group 0]
        set xs [lsort -real [dict get $pin_xs $net]]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set sign [expr {$middle < 0 ? -1 : 1}]
        foreach channel [dict get $channels_of $net] {
            set pair [paired_in $channel $net]
            if {$pair ne "" && [dict exists $::one_side [list $channel $net]]} {
                set sign [dict get $::one_side [list $channel $net]]
            }
        }
        set base [expr {round(abs($middle) / $::riser_pitch)}]
        for {set k 0} {1} {incr k} {
            set step [expr {$base + ($k % 2 ? -1 : 1) * (($k + 1) / 2)}]
            if {$step < 0 || ($step == 0 && [llength $group] == 2)} continue
            set rx [expr {$sign * $step * $::riser_pitch}]
            set columns [expr {$step == 0 ? [list $rx] : [list $rx [expr {-$rx}]]}]
            set free 1
            foreach column $columns span [expr {[llength $spans] == 2 ? $spans : [list [lindex $spans 0] [lindex $spans 0]]}] {
                if {$column eq ""} continue
                lassign $span low high
                foreach used $taken {
                    lassign $used ux uy1 uy2
                    if {abs($column - $ux) < $::riser_pitch - 0.01 && $low < $uy2 + 0.3 && $uy1 < $high + 0.3} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} break
        }
        if {[llength $group] == 2} {
            set assignment [list [list [lindex $group 0] $rx] [list [lindex $group 1] [expr {-$rx}]]]
        } else {
            set assignment {}
            foreach column $columns {lappend assignment [list $net $column]}
        }
        foreach entry $assignment {
            lassign $entry net column
            set vias {}
            foreach channel [dict get $channels_of $net] {
                set ty [track_y $channel $net $column]
                lappend vias $ty
                dict lappend tracks [list $channel $net] $column
                square via3 $column $ty 0.15
            }
            set vias [lsort -real $vias]
            lappend taken [list $column [expr {[lindex $vias 0] - 0.15}] [expr {[lindex $vias end] + 0.15}]]
            stub metal4 $column [expr {[lindex $vias 0] - 0.15}] [expr {[lindex $vias end] + 0.15}] 0.15
            dict set ::risers $net [list $column [expr {([lindex $vias 0] + [lindex $vias 1]) / 2.0}]]
        }
    }

    # pairs as mirror images of each other, and every other net mirrored
    # about the middle so that it couples alike to both halves
    dict for {key xs} $tracks {
        lassign $key channel net
        set pair [paired_in $channel $net]
        if {$pair ne ""} {
            lassign $pair p n
            if {$net ne $p} continue
            set all $xs
            if {[dict exists $tracks [list $channel $n]]} {
                foreach x [dict get $tracks [list $channel $n]] {lappend all [expr {-$x}]}
            }
            pair_track $channel $p $n [lsort -real $all]
            continue
        }
        set reach 0
        foreach x $xs {set reach [expr {max($reach, abs($x))}]}
        set ty [track_y $channel $net 0]
        rect metal3 [expr {-$reach - 0.25}] [expr {$ty - 0.15}] [expr {$reach + 0.25}] [expr {$ty + 0.15}]
        if {![dict exists $::label_at $net]} {
            dict set ::label_at $net [list metal3 [expr {-$reach - 0.2}] $ty]
        }
    }
    dict for {net place} $::risers {
        dict set ::label_at $net [list metal4 {*}$place]
    }
}

# stubs of two nets must not meet in a channel
proc check_stubs {} {
    set spans {}
    foreach pin $::pins {
        lassign $pin channel net x y side
        if {$side eq "riser"} continue
        set ty [track_y $channel $net $x]
        lappend spans [list $channel $net $x [expr {min($y, $ty) - 0.15}] [expr {max($y, $ty) + 0.15}]]
    }
    set count 0
    foreach a $spans {
        foreach b $spans {
            lassign $a ca na xa ya1 ya2
            lassign $b cb nb xb yb1 yb2
            if {$ca != $cb || $na eq $nb || [string compare $na $nb] > 0} continue
            if {abs($xa - $xb) < 0.47 && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
                puts "stub clash in channel $ca: $na and $nb at x $xa $xb"
                incr count
            }
        }
    }
    return $count
}

# devices
load ota1 -force
set cells {}
set parked 0
set dummies 0
set declared {}
set slot_of {}
set slot_count {}
set pair_in {}
set cross {}
set one_side {}
set risers {}
set label_at {}
set pins {}

# folding sinks in two common centroids, the first ending in foldp and the
# second in foldn, so that both have the same number of drain strips
set fingers [lindex [dict get $size M3] 3]
set first [expr {$fingers > 2 ? 2 * (($fingers + 3) / 4) : $fingers}]
set sinks [list [centroid sinks {M3 foldp} {M4 foldn} vss nbias $first]]
if {$fingers > $first} {
    lappend sinks [centroid sinks_end {M4 foldn} {M3 foldp} vss nbias [expr {$fingers - $first}]]
}
set row0 [list [dummy M3 vss] {*}$sinks [dummy M4 vss]]

set row1 [list \
    [transistor x3_M5 bp.M5 vss x3_tail nbias] \
    [transistor MB3 MB3 vss nbias nbias] \
    [dummy bp.M1 vss] \
    [transistor x3_M1 bp.M1 x3_tail x3_mirror vrp] \
    [transistor x3_M2 bp.M2 x3_tail gpp_b sp] \
    [dummy bp.M2 vss] \
    [transistor x1_M3 bn.M3 vss x1_mirror x1_mirror] \
    [transistor x1_M4 bn.M4 vss gnp_b x1_mirror] \
    [transistor x1_M6 bn.M6 vss vss gnp_b] \
    [dummy M5 vss] \
    [transistor M5 M5 foldp outp gnp] \
    [transistor M6 M6 foldn outn gnn 1] \
    [dummy M6 vss] \
    [transistor x2_M6 bn.M6 vss vss gnn_b 1] \
    [transistor x2_M4 bn.M4 vss gnn_b x2_mirror 1] \
    [transistor x2_M3 bn.M3 vss x2_mirror x2_mirror 1] \
    [dummy bp.M2 vss] \
    [transistor x4_M2 bp.M2 x4_tail gpn_b sn 1] \
    [transistor x4_M1 bp.M1 x4_tail x4_mirror vrp 1] \
    [dummy bp.M1 vss] \
    [transistor MB5 MB5 vss vrp nbias 1] \
    [transistor x4_M5 bp.M5 vss x4_tail nbias 1]]

# the booster_p cascodes share one well on vrp, where booster_p holds their sources
set row2 [list {well vdd} \
    [transistor x3_M3 bp.M3 vdd x3_mirror x3_mirror] \
    [transistor x3_M4 bp.M4 vdd gpp_b x3_mirror] \
    [dummy bn.M1 vdd] \
    [transistor x1_M1 bn.M1 x1_tail x1_mirror vrn] \
    [transistor x1_M2 bn.M2 x1_tail gnp_b foldp] \
    [dummy bn.M2 vdd] \
    {well vrp} [dummy M7 vrp] [transistor M7 M7 sp outp gpp] \
    [transistor M8 M8 sn outn gpn 1] [dummy M8 vrp] \
    {well vdd} \
    [dummy bn.M2 vdd] \
    [transistor x2_M2 bn.M2 x2_tail gnn_b foldn 1] \
    [transistor x2_M1 bn.M1 x2_tail x2_mirror vrn 1] \
    [dummy bn.M1 vdd] \
    [transistor x4_M4 bp.M4 vdd gpn_b x4_mirror 1] \
    [transistor x4_M3 bp.M3 vdd x4_mirror x4_mirror 1]]

# input pair in a common centroid
lassign [dict get $size M1] model width length fingers
set pattern [string repeat ABBA [expr {$fingers / 4}]]
lassign [paired $pattern {A {foldn inp} B {foldp inn}} tail] strips gates
set row3 [list {well tail} [dummy M1 tail] \
    [array_of pair pmos [finger_width M1] $length $strips $gates] \
    [dummy M1 tail]]

# current sources in two common centroids, the first ending in sn and the
# second in sp, so that sp and sn have the same number of drain strips
set row4 [list {well vdd} \
    [dummy M11 vdd] \
    [centroid fixed_sources {M11 sn} {M9 sp} vdd ibias] \
    [dummy M9 vdd] \
    [dummy M10 vdd] \
    [centroid trimmed_sources {M10 sp} {M12 sn} vdd ctrl] \
    [dummy M12 vdd]]

# bias mirror, tail source and booster_n tails
set row5 [list {well vdd} \
    [transistor x1_M5 bn.M5 vdd x1_tail ibias] \
    [transistor MB4 MB4 vdd vrn ibias] \
    [transistor MB1 MB1 vdd ibias ibias] \
    [transistor MB2 MB2 vdd nbias ibias] \
    [transistor MT MT vdd tail ibias 1] \
    [transistor x2_M5 bn.M5 vdd x2_tail ibias 1]]

# cmfb1 switches
set row6 [list \
    [transistor x5_MN6 sw.n outp x5_tpa p1] \
    [transistor x5_MN1 sw.n refp x5_tpa p2] \
    [transistor x5_MN7 sw.n outp x5_tpb p1] \
    [transistor x5_MN2 sw.n refn x5_tpb p2] \
    [transistor x5_MN5 sw.n ibias x5_bottom p2] \
    [transistor x5_MN10 sw.n ctrl_b x5_bottom p1 1] \
    [transistor x5_MN4 sw.n refn x5_tnb p2 1] \
    [transistor x5_MN9 sw.n outn x5_tnb p1 1] \
    [transistor x5_MN3 sw.n refp x5_tna p2 1] \
    [transistor x5_MN8 sw.n outn x5_tna p1 1]]

set row7 [list {well vdd} \
    [transistor x5_MP6 sw.p outp x5_tpa p1b] \
    [transistor x5_MP1 sw.p refp x5_tpa p2b] \
    [transistor x5_MP7 sw.p outp x5_tpb p1b] \
    [transistor x5_MP5 sw.p ibias x5_bottom p2b] \
    [transistor x5_MP10 sw.p ctrl_b x5_bottom p1b 1] \
    [transistor x5_MP9 sw.p outn x5_tnb p1b 1] \
    [transistor x5_MP3 sw.p refp x5_tna p2b 1] \
    [transistor x5_MP8 sw.p outn x5_tna p1b 1]]

set row_list [list $row0 $row1 $row2 $row3 $row4 $row5 $row6 $row7]
set row_type {nmos nmos pmos pmos pmos pmos nmos pmos}

# the generator's bent rppd draws a broken last contact, so each rppd is
# made of straight segments in series, and a chain of an odd count of rppd
# segments and one rhigh has both ends at the bottom
proc resistor {name count} {
    lassign [dict get $::size $name] model width length
    set segment [snap [expr {$length / double($count)}]]
    set parts {}
    for {set k 0} {$k < $count} {incr k} {
        generate ${name}_$k $model [list w $width l $segment m 1 nx 1 snake 0 bar 0 guard 0]
        dict set ::cells ${name}_$k l $segment
        lappend parts ${name}_$k
    }
    return $parts
}
set vrn_chain [concat [resistor R1 $resistor_segments] [resistor R3 1]]
set vrp_chain [concat [resistor R4 1] [resistor R2 $resistor_segments]]
if {[llength $vrn_chain] % 2 || [llength $vrp_chain] % 2} {
    error "a resistor chain with an odd count of segments ends at the top"
}

# caps, p side on the left
set cap_list {{C3 x5_tpa x5_bottom} {C4 x5_tpb x5_bottom} {C1 outp ctrl_b}
    {C2 outn ctrl_b} {C6 x5_tnb x5_bottom} {C5 x5_tna x5_bottom}}
foreach cap $cap_list {
    lassign $cap name top bottom
    lassign [dict get $size $name] model width length
    generate $name cap_cmim [list w $width l $length]
}

# nets of every channel
set count [llength $row_list]
for {set index 0} {$index < $count} {incr index} {
    foreach item [lindex $row_list $index] {
        if {[lindex $item 0] eq "well"} {
            declare [expr {$index + 1}] [lindex $item 1] up
            continue
        }
        foreach net [dict get $cells $item strips] {declare [expr {$index + 1}] $net up}
        foreach net [dict get $cells $item gates] {declare $index $net down}
    }
    if {[lindex $row_type $index] eq "nmos"} {declare [expr {$index + 1}] vss up}
}
foreach net {vrn vss vdd vrp} {declare 0 $net down}
foreach cap $cap_list {
    lassign $cap name top bottom
    declare $count $top up
    declare $count $bottom up
}
for {set index 0} {$index <= $count} {incr index} {assign_slots $index}

# rows bottom up
set y 0
set channel_bottom {}
for {set index 0} {$index < $count} {incr index} {
    dict set channel_bottom $index $y
    set y [expr {$y + [channel_height $index]}]
    set y [place_row $index [lindex $row_list $index] $y]
}
dict set channel_bottom $count $y
set caps_y [expr {$y + [channel_height $count] + 4.0}]

# taps and wells
for {set index 0} {$index < $count} {incr index} {
    set row [dict get $rows $index]
    foreach group [dict get $row groups] {
        lassign $group net x1 x2
        set channel [expr {$index + 1}]
        if {[lindex $row_type $index] eq "nmos"} {
            tap_strip $channel vss [expr {$x1 - 0.8}] [expr {$x2 + 0.8}] p
        } else {
            tap_strip $channel $net [expr {$x1 - 0.8}] [expr {$x2 + 0.8}] n
            rect nwell [expr {$x1 - 1.2}] [dict get $row bottom] [expr {$x2 + 1.2}] \
                [expr {[dict get $channel_bottom $channel] + 1.4}]
        }
    }
}

# resistor chains beside the sinks, every lower contact on one line and
# both ends down into the lowest channel
proc place_chain {segments x bottom ends} {
    set low [expr {$bottom + 0.5}]
    set tops {}
    set k 0
    foreach segment $segments {
        set pad [expr {[dict get $::cells $segment l] / 2.0 + 0.28}]
        put $segment [expr {$x + $k * $::resistor_pitch}] [expr {$low + $pad}]
        lappend tops [expr {$low + 2 * $pad}]
        incr k
    }
    set last [expr {$k - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set left [expr {$x + $k * $::resistor_pitch}]
        set right [expr {$left + $::resistor_pitch}]
        if {$k % 2} {
            rect metal2 [expr {$left - 0.18}] [expr {$low - 0.185}] [expr {$right + 0.18}] [expr {$low + 0.185}]
            continue
        }
        lassign [lrange $tops $k [expr {$k + 1}]] top_left top_right
        set high [expr {max($top_left, $top_right)}]
        rect metal2 [expr {$left - 0.18}] [expr {$high - 0.185}] [expr {$right + 0.18}] [expr {$high + 0.185}]
        # the shorter segment reaches the strap over its own body
        set short [expr {$top_left < $top_right ? $left : $right}]
        rect metal2 [expr {$short - 0.18}] [expr {min($top_left, $top_right) - 0.185}] [expr {$short + 0.18}] $high
    }
    pin 0 [lindex $ends 0] $x $low down
    pin 0 [lindex $ends 1] [expr {$x + $last * $::resistor_pitch}] $low down
}

set bottom [dict get $rows 0 bottom]
set inner_left [expr {min([lindex [dict get $rows 0 groups] 0 1], [lindex [dict get $rows 1 groups] 0 1])}]
set inner_right [expr {max([lindex [dict get $rows 0 groups] end 2], [lindex [dict get $rows 1 groups] end 2])}]
set span [expr {([llength $vrn_chain] - 1) * $resistor_pitch}]
place_chain $vrn_chain [expr {$inner_left - 4.0 - $span}] $bottom {vrn vss}
place_chain $vrp_chain [expr {$inner_right + 4.0}] $bottom {vdd vrp}

# cap row: bottom plate tab outside, top plate strap toward the middle
set cap_width 0
foreach cap $cap_list {
    set cap_width [expr {$cap_width + [dict get $cells [lindex $cap 0] width] + 3.0}]
}
set x [expr {-($cap_width - 3.0) / 2.0}]
set plate_bottom $caps_y
foreach cap $cap_list {
    lassign $cap name top bottom
    set side [lindex [dict get $size $name] 1]
    set width [dict get $cells $name width]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$plate_bottom + $width / 2.0}]
    put $name $cx $cy
    set yb $plate_bottom
    set inward [expr {$cx < 0 ? 1 : -1}]

    set tx [expr {$cx - $inward * ($side / 2.0 + 0.15)}]
    set edge [expr {$cx - $inward * $width / 2.0}]
    set tab_end [expr {$cx - $inward * ($side / 2.0 - 0.9)}]
    rect metal5 [expr {min($edge, $tab_end)}] [expr {$yb - 1.5}] [expr {max($edge, $tab_end)}] [expr {$yb + 0.05}]
    square via4 $tx [expr {$yb - 1.1}] 0.15
    pin $count $bottom $tx [expr {$yb - 1.1}] riser

    set vx [expr {$cx + $inward * ($side / 2.0 - 1.0)}]
    rect metal6 [expr {$vx - 1.0}] [expr {$yb - 3.3}] [expr {$vx + 1.0}] $cy
    square via5 $vx [expr {$yb - 2.5}] 0.31
    rect metal5 [expr {$vx - 0.31}] [expr {$yb - 3.6}] [expr {$vx + 0.31}] [expr {$yb - 2.19}]
    square via4 $vx [expr {$yb - 3.3}] 0.15
    pin $count $top $vx [expr {$yb - 3.3}] riser

    set x [expr {$x + $width + 3.0}]
}

# wiring
choose_crossings
set clashes [check_stubs]
route

# ports
foreach net $ports {
    if {![dict exists $label_at $net]} {
        puts "port $net has no wire"
        continue
    }
    lassign [dict get $label_at $net] layer x y
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make
}

# inner nets get plain labels, so that the wells can be named from the GDS
dict for {net place} $label_at {
    if {$net in $ports} continue
    lassign $place layer x y
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
}

select top cell
puts "ota1: [llength $pins] pins, $clashes stub clashes, box [box values]"
gds write build/layout/ota1.gds
quit -noprompt
