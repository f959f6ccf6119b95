# device sizes as on the sheets: model, total width, length and fingers (um)
set size {
    MB1  {pmos 12 3 2}
    MB2  {pmos 12 3 2}
    MB3  {nmos 10 8 1}
    MB4  {pmos 12 3 2}
    MB5  {nmos 10 8 1}
    MT   {pmos 60 3 10}
    M1   {pmos 120 3 12}
    M2   {pmos 120 3 12}
    M3   {nmos 60 8 6}
    M4   {nmos 60 8 6}
    M5   {nmos 10 2 1}
    M6   {nmos 10 2 1}
    M7   {pmos 40 0.5 4}
    M8   {pmos 40 0.5 4}
    M9   {pmos 12 3 2}
    M10  {pmos 27 4.5 6}
    M11  {pmos 12 3 2}
    M12  {pmos 27 4.5 6}
    R1   {rppd 0.5 385}
    R2   {rppd 0.5 385}
    bn.M1 {pmos 2.5 1 1}
    bn.M2 {pmos 2.5 1 1}
    bn.M3 {nmos 1 4 1}
    bn.M4 {nmos 1 4 1}
    bn.M5 {pmos 7.2 3 1}
    bn.M6 {nmos 1.2 1.2 1}
    bp.M1 {nmos 0.15 0.13 1}
    bp.M2 {nmos 0.15 0.13 1}
    bp.M3 {pmos 2 1 1}
    bp.M4 {pmos 2 1 1}
    bp.M5 {nmos 6 8 1}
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
set resistor_segments 14
set resistor_pitch 1.2
set riser_pitch 0.8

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
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k + $flip) % 2 ? $drain : $source}]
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

proc dummy {inst key net} {
    lassign [dict get $::size $key] model w l nf
    return [array_of $inst $model [finger_width $key] $l [list $net $net] [list $net]]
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

# channels hold a tap strip at the bottom, then one track per net, lowest
# for the nets that only the row below reaches
proc declare {channel net side} {
    dict lappend ::declared $channel [list $net $side]
}

proc channel_nets {index} {
    set below {}
    set above {}
    if {[dict exists $::declared $index]} {
        foreach entry [dict get $::declared $index] {
            lassign $entry net side
            if {$side eq "up"} {lappend below $net} else {lappend above $net}
        }
    }
    set below [mirrored [lsort -unique $below]]
    set above [mirrored [lsort -unique $above]]
    set order {}
    foreach net $below {if {$net ni $above} {lappend order $net}}
    foreach net $below {if {$net in $above} {lappend order $net}}
    foreach net $above {if {$net ni $below} {lappend order $net}}
    return $order
}

# p side nets first and their n side partners last, in mirror order, so
# that no two partners run side by side
proc mirrored {nets} {
    set first {}
    set middle {}
    set last {}
    foreach net $nets {
        if {[dict exists $::partner $net]} {
            lappend first $net
            if {[dict get $::partner $net] in $nets} {
                set last [linsert $last 0 [dict get $::partner $net]]
            }
        } elseif {$net ni [dict values $::partner]} {
            lappend middle $net
        }
    }
    foreach net $nets {
        if {$net in [dict values $::partner] && $net ni $last} {lappend last $net}
    }
    return [concat $first $middle $last]
}

proc channel_height {index} {
    set count [llength [channel_nets $index]]
    return [expr {$::tap_zone + $count * $::pitch + $::gate_zone + $::margin}]
}

proc track_y {channel net} {
    set k [lsearch -exact [channel_nets $channel] $net]
    return [expr {[dict get $::channel_bottom $channel] + $::tap_zone + ($k + 0.5) * $::pitch}]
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

proc route {} {
    global pins
    set tracks {}
    foreach pin $pins {
        lassign $pin channel net x y side
        set ty [track_y $channel $net]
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
            lappend taken [list $x [expr {[track_y $channel $net] - 0.15}] [expr {$y + 0.15}]]
        }
    }

    # each riser goes to the free column nearest the middle of its pins, and
    # an n side riser first tries the mirror image of its partner's
    set order {}
    dict for {net channels} $channels_of {
        if {[llength $channels] < 2 || $net in $order} continue
        lappend order $net
        if {[dict exists $::partner $net]} {
            set other [dict get $::partner $net]
            if {[dict exists $channels_of $other] && [llength [dict get $channels_of $other]] > 1} {
                lappend order $other
            }
        }
    }
    set placed {}
    foreach net $order {
        set channels [dict get $channels_of $net]
        set ys {}
        foreach channel $channels {lappend ys [track_y $channel $net]}
        set ys [lsort -real $ys]
        set low [expr {[lindex $ys 0] - 0.15}]
        set high [expr {[lindex $ys end] + 0.15}]
        set xs [lsort -real [dict get $pin_xs $net]]
        set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $::riser_pitch) * $::riser_pitch}]
        foreach {p n} $::partner {
            if {$n eq $net && [dict exists $placed $p]} {set middle [expr {-[dict get $placed $p]}]}
        }
        for {set k 0} {1} {incr k} {
            set rx [expr {$middle + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * $::riser_pitch}]
            set free 1
            foreach used $taken {
                lassign $used ux uy1 uy2
                if {abs($rx - $ux) < $::riser_pitch - 0.01 && $low < $uy2 + 0.3 && $uy1 < $high + 0.3} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend taken [list $rx $low $high]
        dict set placed $net $rx
        foreach channel $channels {
            set ty [track_y $channel $net]
            dict lappend tracks [list $channel $net] $rx
            square via3 $rx $ty 0.15
        }
        stub metal4 $rx $low $high 0.15
        dict set ::risers $net [list $rx [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]]
    }

    dict for {key xs} $tracks {
        lassign $key channel net
        set xs [lsort -real $xs]
        set ty [track_y $channel $net]
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + 0.15}]
        if {![dict exists $::label_at $net]} {
            dict set ::label_at $net [list metal3 [expr {[lindex $xs 0] - 0.2}] $ty]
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
        set ty [track_y $channel $net]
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
set declared {}
set risers {}
set label_at {}
set pins {}

lassign [dict get $size M3] model width length fingers
set sinks [string repeat AB [expr {$fingers / 2}]]
lassign [paired $sinks {A {foldp nbias} B {foldn nbias}} vss] strips gates
set row0 [list [dummy sink_dummy_left M3 vss] \
    [array_of sinks nmos [finger_width M3] $length $strips [list nbias]] \
    [dummy sink_dummy_right M3 vss]]

set row1 [list \
    [transistor x3_M5 bp.M5 vss x3_tail nbias] \
    [transistor MB3 MB3 vss nbias nbias] \
    [transistor x3_M1 bp.M1 x3_tail x3_mirror vrp] \
    [transistor x3_M2 bp.M2 x3_tail gpp_b sp] \
    [transistor x1_M3 bn.M3 vss x1_mirror x1_mirror] \
    [transistor x1_M4 bn.M4 vss gnp_b x1_mirror] \
    [transistor x1_M6 bn.M6 vss vss gnp_b] \
    [transistor M5 M5 foldp outp gnp] \
    [transistor M6 M6 foldn outn gnn 1] \
    [transistor x2_M6 bn.M6 vss vss gnn_b 1] \
    [transistor x2_M4 bn.M4 vss gnn_b x2_mirror 1] \
    [transistor x2_M3 bn.M3 vss x2_mirror x2_mirror 1] \
    [transistor x4_M2 bp.M2 x4_tail gpn_b sn 1] \
    [transistor x4_M1 bp.M1 x4_tail x4_mirror vrp 1] \
    [transistor MB5 MB5 vss vrp nbias 1] \
    [transistor x4_M5 bp.M5 vss x4_tail nbias 1]]

set row2 [list {well vdd} \
    [transistor x3_M3 bp.M3 vdd x3_mirror x3_mirror] \
    [transistor x3_M4 bp.M4 vdd gpp_b x3_mirror] \
    [transistor x1_M1 bn.M1 x1_tail x1_mirror vrn] \
    [transistor x1_M2 bn.M2 x1_tail gnp_b foldp] \
    {well sp} [transistor M7 M7 sp outp gpp] \
    {well sn} [transistor M8 M8 sn outn gpn 1] \
    {well vdd} \
    [transistor x2_M2 bn.M2 x2_tail gnn_b foldn 1] \
    [transistor x2_M1 bn.M1 x2_tail x2_mirror vrn 1] \
    [transistor x4_M4 bp.M4 vdd gpn_b x4_mirror 1] \
    [transistor x4_M3 bp.M3 vdd x4_mirror x4_mirror 1]]

# input pair in a common centroid
lassign [dict get $size M1] model width length fingers
set pattern [string repeat ABBA [expr {$fingers / 4}]]
lassign [paired $pattern {A {foldn inp} B {foldp inn}} tail] strips gates
set row3 [list {well tail} [dummy pair_dummy_left M1 tail] \
    [array_of pair pmos [finger_width M1] $length $strips $gates] \
    [dummy pair_dummy_right M1 tail]]

set row4 [list {well vdd} \
    [transistor x1_M5 bn.M5 vdd x1_tail ibias] \
    [transistor MB4 MB4 vdd vrn ibias] \
    [transistor MB1 MB1 vdd ibias ibias] \
    [transistor M9 M9 vdd sp ibias] \
    [transistor M10 M10 vdd sp ctrl] \
    [transistor MT MT vdd tail ibias] \
    [transistor M12 M12 vdd sn ctrl 1] \
    [transistor M11 M11 vdd sn ibias 1] \
    [transistor MB2 MB2 vdd nbias ibias 1] \
    [transistor x2_M5 bn.M5 vdd x2_tail ibias 1]]

# cmfb1 switches
set row5 [list \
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

set row6 [list {well vdd} \
    [transistor x5_MP6 sw.p outp x5_tpa p1b] \
    [transistor x5_MP1 sw.p refp x5_tpa p2b] \
    [transistor x5_MP7 sw.p outp x5_tpb p1b] \
    [transistor x5_MP5 sw.p ibias x5_bottom p2b] \
    [transistor x5_MP10 sw.p ctrl_b x5_bottom p1b 1] \
    [transistor x5_MP9 sw.p outn x5_tnb p1b 1] \
    [transistor x5_MP3 sw.p refp x5_tna p2b 1] \
    [transistor x5_MP8 sw.p outn x5_tna p1b 1]]

set row_list [list $row0 $row1 $row2 $row3 $row4 $row5 $row6]
set row_type {nmos nmos pmos pmos pmos nmos pmos}

# the generator's bent rppd draws a broken last contact, so each resistor
# is made of straight segments in series with both ends at the bottom
proc resistor {name key} {
    lassign [dict get $::size $key] model width length
    set segment [snap [expr {$length / double($::resistor_segments)}]]
    for {set k 0} {$k < $::resistor_segments} {incr k} {
        generate ${name}_$k rppd [list w $width l $segment m 1 nx 1 snake 0 bar 0 guard 0]
    }
}
resistor R1 R1
resistor R2 R2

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

# resistors beside the sinks, both ends down into the lowest channel
proc place_resistor {name x bottom ends} {
    set length [expr {[lindex [dict get $::size $name] 2] / double($::resistor_segments)}]
    set pad [expr {$length / 2.0 + 0.28}]
    set center [expr {$bottom + 0.5 + $pad}]
    set last [expr {$::resistor_segments - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set sx [expr {$x + $k * $::resistor_pitch}]
        put ${name}_$k $sx $center
        if {$k < $last} {
            set py [expr {$k % 2 ? $center - $pad : $center + $pad}]
            rect metal2 [expr {$sx - 0.18}] [expr {$py - 0.185}] [expr {$sx + $::resistor_pitch + 0.18}] [expr {$py + 0.185}]
        }
    }
    pin 0 [lindex $ends 0] $x [expr {$center - $pad}] down
    pin 0 [lindex $ends 1] [expr {$x + $last * $::resistor_pitch}] [expr {$center - $pad}] down
}

set bottom [dict get $rows 0 bottom]
set inner_left [expr {min([lindex [dict get $rows 0 groups] 0 1], [lindex [dict get $rows 1 groups] 0 1])}]
set inner_right [expr {max([lindex [dict get $rows 0 groups] end 2], [lindex [dict get $rows 1 groups] end 2])}]
set span [expr {($resistor_segments - 1) * $resistor_pitch}]
place_resistor R1 [expr {$inner_left - 4.0 - $span}] $bottom {vrn vss}
place_resistor R2 [expr {$inner_right + 4.0}] $bottom {vdd vrp}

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

select top cell
puts "ota1: [llength $pins] pins, $clashes stub clashes, box [box values]"
gds write build/layout/ota1.gds
quit -noprompt
