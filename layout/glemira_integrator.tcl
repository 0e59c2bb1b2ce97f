# =============================================================================
# glemira_integrator.tcl: drawn complex integrator pair
# =============================================================================

# ------------------------------------------------------------------ settings
# Coordinates are in um. The unit MIM side sets the typical centre frequency.
set mim_side    8.95
set track_pitch 1.0
set row_gap     2.0
set spine_pitch 1.2
set out         build/gds/glemira_integrator.gds

set ports {i_p i_n q_p q_n si_p si_n sq_p sq_n cmfb_i cmfb_q cmctl_i cmctl_q vcm
           vbp_a vbp_b vbm_a vbm_b vbn_a vbn_b vpc vnc_a vnc_b rb rbn vdd vss}

# =============================================================================
# Drawing primitives
# =============================================================================

# Everything is snapped to the 5 nm grid. A via square that straddles it would
# lose a grid step and, under its minimum size, its cut.
proc snapped {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snapped $x1] [snapped $y1] [snapped $x2] [snapped $y2]
    paint $layer
}

proc square {layer x y hx {hy ""}} {
    if {$hy eq ""} { set hy $hx }
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Vias from level 'from' up to level 'to' (0 li, 1 metal1 ... 5 metal5)
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            0 { square mcon $x $y 0.085; square metal1 $x $y 0.145 0.175 }
            1 { square metal1 $x $y 0.13 0.175; square metal2 $x $y 0.175 0.13; square via1 $x $y 0.13 }
            2 { square metal2 $x $y 0.2 0.25; square metal3 $x $y 0.25; square via2 $x $y 0.2 }
            3 { square metal3 $x $y 0.25; square metal4 $x $y 0.25; square via3 $x $y 0.2 }
            4 { square metal4 $x $y 0.6; square metal5 $x $y 1.0; square via4 $x $y 0.6 }
        }
    }
}

# Kit generator cell with its origin at (x, y)
proc place {device name x y params} {
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $params { dict set p $key $value }
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$p
    select cell $name
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 400.0}]
    if {$dx >= 0} { move e [format %.3fum $dx] } else { move w [format %.3fum [expr {-$dx}]] }
    if {$dy >= 0} { move n [format %.3fum $dy] } else { move s [format %.3fum [expr {-$dy}]] }
    select clear
}

# =============================================================================
# Rows, channels and spines
# =============================================================================
# Each device row has a routing channel above it. Every terminal rises on
# metal3 to a metal2 track of its net, and nets that leave the row run on
# metal3 spines at the left edge.

set cursor   0.0
set row_base 0.0
set row_top  0.0
set row_pins {}
set tracks   {}

# Nets whose tracks and spines are drawn to one length
set matched {{i_p i_n q_p q_n} {cmfb_i cmfb_q} {cmctl_i cmctl_q}}

# Summing nodes never reach the channels or the left spines. Each is a metal4
# comb inside its own column of the summing rows: one short strip a row just
# over the devices, joined by a vertical spine at the column's left edge.
set summing     {si_p si_n sq_n sq_p}
set column_w    61.0
set column_x0   0.0
set sum_strips  {}
set sum_spine_x {}

proc column {index} {
    set x [expr {$::column_x0 + $index * $::column_w}]
    if {$::cursor > $x + 0.05} { error "summing column $index overflows by [expr {$::cursor - $x}] um" }
    if {$index < [llength $::summing]} { dict set ::sum_spine_x [lindex $::summing $index] [expr {$x + 0.6}] }
    set ::cursor [expr {$x + 1.2}]
}

proc partners {net} {
    foreach group $::matched {
        if {[lsearch -exact $group $net] >= 0} { return $group }
    }
    return [list $net]
}

proc pin {net x y} {
    lappend ::row_pins [list $net $x $y]
}

proc reach {y} {
    if {$y > $::row_top} { set ::row_top $y }
}

proc new_row {} {
    set ::cursor   0.0
    set ::row_pins {}
    set ::row_top  $::row_base
}

# One metal2 track a net above the row, every pin joined to it on metal3.
# Matched nets come last, drawn out to the farthest pin of their group, and
# the nodes and summing nodes each between two vss tracks, two pitches off to
# keep their capacitance down. A group's order is reversed in every other row
# that holds it, which evens out the lengths of the metal3 rises.
set group_rows {}

proc close_row {} {
    set ysum [expr {$::row_top + 0.8}]
    set kept {}
    set sum_xs {}
    foreach p $::row_pins {
        lassign $p net x py
        if {[lsearch -exact $::summing $net] < 0} {
            lappend kept $p
            continue
        }
        rect metal3 [expr {$x - 0.2}] $py [expr {$x + 0.2}] $ysum
        stack $x $ysum 3 4
        dict lappend sum_xs $net $x
    }
    set ::row_pins $kept
    dict for {net xs} $sum_xs {
        lappend xs [dict get $::sum_spine_x $net]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ysum - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ysum + 0.2}]
        lappend ::sum_strips [list $net $ysum]
    }

    set plain {}
    set groups {}
    foreach p $::row_pins {
        set net [lindex $p 0]
        set group [partners $net]
        if {[llength $group] > 1} {
            if {[lsearch -exact $groups $group] < 0} { lappend groups $group }
        } elseif {[lsearch -exact $plain $net] < 0} {
            lappend plain $net
        }
    }
    set order $plain
    set owner [lmap net $plain {list}]
    foreach group $groups {
        dict incr ::group_rows $group
        if {[dict get $::group_rows $group] % 2 == 0} { set group [lreverse $group] }
        set shielded [expr {[llength $group] == 4}]
        if {$shielded} {
            lappend order vss
            lappend owner $group
        }
        foreach net $group {
            lappend order $net
            lappend owner $group
            if {$shielded} {
                lappend order vss
                lappend owner $group
            }
        }
    }

    set far {}
    foreach p $::row_pins {
        lassign $p name x
        foreach net [partners $name] {
            if {![dict exists $far $net] || $x > [dict get $far $net]} { dict set far $net $x }
        }
    }

    # shielded tracks sit two pitches apart
    set ys {}
    set y [expr {$::row_top + 1.5}]
    foreach group $owner {
        if {[llength $group] == 4 && [llength $ys] > 0} { set y [expr {$y + $::track_pitch}] }
        lappend ys $y
        set y [expr {$y + $::track_pitch}]
    }
    foreach p $::row_pins {
        lassign $p net x py
        set y [lindex $ys [lsearch -exact $order $net]]
        rect metal3 [expr {$x - 0.2}] $py [expr {$x + 0.2}] $y
        stack $x $y 2 3
    }
    foreach net $order group $owner index [lsearch -all $order *] {
        set y [lindex $ys $index]
        set xs [lmap p $::row_pins {expr {[lindex $p 0] eq $net ? [lindex $p 1] : [continue]}}]
        if {[llength $group] > 0} {
            if {$net eq "vss"} { set xs {} }
            lappend xs [dict get $far [lindex $group 0]]
        }
        lappend ::tracks [list $net $y 2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ::row_base [expr {$y + $::row_gap}]
}

# =============================================================================
# Devices
# =============================================================================

# MOS with gates joined on metal1 below, sources on metal1 above, drains on a
# metal2 strap and the guard ring as body. Pins lie outside the ring so that
# the devices of a row keep to their own columns.
proc mos {name model w l nf d g s b} {
    if {[string match pfet* $model]} {
        lassign {0.18 0.435 0.205 0.74} lift pad_low pad_high ring
    } else {
        lassign {0.155 0.39 0.16 0.715} lift pad_low pad_high ring
    }
    set pitch [expr {$l + 0.29}]
    set half  [expr {$nf * $pitch / 2.0 + 0.655}]
    set xg    [expr {$::cursor + 0.45}]
    set x     [expr {$xg + 0.9 + $half}]
    set y     [expr {$::row_base + $w / 2.0 + $ring + 0.5}]
    place $model $name $x $y [list w $w l $l nf $nf topc 0 botc 1]
    reach [expr {$y + $w / 2.0 + $ring}]

    set bottom [expr {$y - $w / 2.0 + $lift}]
    set top    [expr {$y + $w / 2.0 + $lift}]
    set middle [expr {$y + $lift}]
    set xs     [expr {$x + $half + 0.6}]
    set xd     [expr {$xs + 1.0}]
    set first  [expr {$x - $nf * $pitch / 2.0}]

    # gates
    set gate_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set yg [expr {$bottom - ($pad_low + $pad_high) / 2.0}]
    rect metal1 [expr {$xg - 0.13}] [expr {$bottom - $pad_low}] \
        [expr {$first + ($nf - 0.5) * $pitch + $gate_half}] [expr {$bottom - $pad_high}]
    stack $xg $yg 1 3
    pin $g $xg $yg

    # sources
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xk [expr {$first + $k * $pitch}]
        rect metal1 [expr {$xk - 0.115}] $top [expr {$xk + 0.115}] [expr {$top + 0.54}]
    }
    rect metal1 [expr {$first - 0.115}] [expr {$top + 0.2}] [expr {$xs + 0.13}] [expr {$top + 0.54}]
    stack $xs [expr {$top + 0.37}] 1 3
    pin $s $xs [expr {$top + 0.37}]

    # drains
    for {set k 1} {$k <= $nf} {incr k 2} {
        stack [expr {$first + $k * $pitch}] $middle 1 2
    }
    rect metal2 [expr {$first + $pitch - 0.175}] [expr {$middle - 0.16}] $xd [expr {$middle + 0.16}]
    stack $xd $middle 2 3
    pin $d $xd $middle

    # body
    set xb [expr {$x - $half + 0.085}]
    stack $xb $middle 0 3
    pin $b $xb $middle

    set ::cursor [expr {$xd + 0.45 + 0.6}]
}

# Dummy at the end of a matched row: drain, gate, source and body on one
# supply, so LVS drops it as a shorted dummy.
proc dummy {name model w l nf} {
    set rail [expr {[string match pfet* $model] ? "vdd" : "vss"}]
    mos $name $model $w $l $nf $rail $rail $rail $rail
}

# res_high_po strip, end a at the top and end b at the bottom
proc res {name model w l a b} {
    set x [expr {$::cursor + $w / 2.0 + 0.8}]
    set y [expr {$::row_base + $l / 2.0 + 2.5}]
    place $model $name $x $y [list l $l guard 0]
    reach [expr {$y + $l / 2.0 + 2.3}]
    set inset [expr {$w / 2.0 - 0.3}]
    stack [expr {$x + $inset}] [expr {$y + $l / 2.0 + 1.0}] 1 3
    pin $a [expr {$x + $inset}] [expr {$y + $l / 2.0 + 1.0}]
    stack [expr {$x - $inset}] [expr {$y - $l / 2.0 - 1.0}] 1 3
    pin $b [expr {$x - $inset}] [expr {$y - $l / 2.0 - 1.0}]
    set ::cursor [expr {$x + $w / 2.0 + 0.8 + 1.2}]
}

# Series string of n equal strips side by side, both ends at the top (n even)
proc chain {name model w l n a b} {
    set x [expr {$::cursor + 0.8}]
    set y [expr {$::row_base + $l / 2.0 + 2.5}]
    place $model $name 0 $y [list l $l nx $n guard 0]
    select cell $name
    set bb [box values]
    set width [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    set step [expr {($width - $w) / ($n - 1)}]
    move e [format %.3fum [expr {$x + $width / 2.0}]]
    select clear
    set x0 [expr {$x + $w / 2.0}]
    reach [expr {$y + $l / 2.0 + 2.3}]
    set ytop [expr {$y + $l / 2.0 + 1.0}]
    set ybot [expr {$y - $l / 2.0 - 1.0}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set yj [expr {$k % 2 ? $ytop : $ybot}]
        rect metal1 [expr {$x0 + $k * $step}] [expr {$yj - 0.9}] [expr {$x0 + ($k + 1) * $step}] [expr {$yj + 0.9}]
    }
    stack $x0 $ytop 1 3
    pin $a $x0 $ytop
    set xe [expr {$x0 + ($n - 1) * $step}]
    stack $xe $ytop 1 3
    pin $b $xe $ytop
    set ::cursor [expr {$x + $width + 2.0}]
}

# MIM capacitor, top plate to the left on metal4 and bottom plate up on metal3
proc mim {name side top bottom} {
    set half [expr {$side / 2.0 + 0.93}]
    set x [expr {$::cursor + 2.4 + $half}]
    set y [expr {$::row_base + $side / 2.0 + 0.7}]
    place cap_mim_m3_1 $name $x $y [list w $side l $side]
    reach [expr {$y + $side / 2.0 + 0.2}]
    rect metal4 [expr {$x - $half - 1.85}] [expr {$y - 0.25}] [expr {$x - $half + 1.0}] [expr {$y + 0.25}]
    stack [expr {$x - $half - 1.6}] $y 3 4
    pin $top [expr {$x - $half - 1.6}] $y
    pin $bottom [expr {$x + $half - 0.5}] [expr {$y + $side / 2.0 - 0.2}]
    set ::cursor [expr {$x + $half + 1.6}]
}

# CMFB sense strings: n strips a side, p and n interleaved, a dummy at each
# end. The p string is jumpered on metal2 and the n string on metal3, so that
# each can step over the other's strips.
proc sense {name l n top_p top_n common} {
    set count [expr {2 * $n + 2}]
    set x [expr {$::cursor + 2.0}]
    set y [expr {$::row_base + $l / 2.0 + 2.5}]
    place res_high_po_0p35 $name 0 $y [list l $l nx $count guard 0]
    select cell $name
    set bb [box values]
    set width [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    move e [format %.3fum [expr {$x + $width / 2.0}]]
    select clear
    set step [expr {($width - 0.35) / ($count - 1)}]
    set x0 [expr {$x + 0.175}]
    reach [expr {$y + $l / 2.0 + 2.3}]

    foreach {side level offset top} [list p 2 0.5 $top_p n 3 1.5 $top_n] {
        for {set j 0} {$j < $n} {incr j} {
            set k [expr {$side eq "p" ? 2 * $j + 1 : 2 * $j + 2}]
            set xk [expr {$x0 + $k * $step}]
            set yt [expr {$y + $l / 2.0 + $offset}]
            set yb [expr {$y - $l / 2.0 - $offset}]
            stack $xk $yt 1 $level
            stack $xk $yb 1 $level
            if {$j < $n - 1} {
                set yj [expr {$j % 2 ? $yt : $yb}]
                if {$level == 2} {
                    rect metal2 $xk [expr {$yj - 0.13}] [expr {$xk + 2 * $step}] [expr {$yj + 0.13}]
                } else {
                    rect metal3 $xk [expr {$yj - 0.2}] [expr {$xk + 2 * $step}] [expr {$yj + 0.2}]
                }
            }
        }
        set first [expr {$x0 + ($side eq "p" ? 1 : 2) * $step}]
        set last  [expr {$first + 2 * ($n - 1) * $step}]
        set yt [expr {$y + $l / 2.0 + $offset}]
        if {$level == 2} {
            stack $first $yt 2 3
            stack $last $yt 2 3
        }
        pin $top $first $yt
        pin $common $last $yt
    }

    # end dummies, both ends on vss
    foreach k [list 0 [expr {$count - 1}]] dir {-1 1} {
        set xk [expr {$x0 + $k * $step}]
        set xo [expr {$xk + $dir * 1.0}]
        set yt [expr {$y + $l / 2.0 + 1.0}]
        set yb [expr {$y - $l / 2.0 - 1.0}]
        rect metal1 [expr {min($xk, $xo) - 0.125}] [expr {$yb - 0.15}] [expr {max($xk, $xo) + 0.125}] [expr {$yb + 0.15}]
        rect metal1 [expr {min($xk, $xo) - 0.125}] [expr {$yt - 0.15}] [expr {max($xk, $xo) + 0.125}] [expr {$yt + 0.15}]
        rect metal1 [expr {$xo - 0.125}] [expr {$yb - 0.15}] [expr {$xo + 0.125}] [expr {$yt + 0.15}]
        stack $xo [expr {$yt + 1.0}] 1 3
        rect metal1 [expr {$xo - 0.125}] $yt [expr {$xo + 0.125}] [expr {$yt + 1.0}]
        pin vss $xo [expr {$yt + 1.0}]
    }
    set ::cursor [expr {$x + $width + 3.0}]
}

# =============================================================================
# MIM array
# =============================================================================
# Rows are listed from the top. A and B are the two antiparallel halves of the
# I node capacitor (top plate on i_p and on i_n), C and D its grounded parts,
# and lower case letters the Q node. Every group is point-symmetric about the
# array centre, and I and Q alternate as on a chequerboard.

set mim_map {
    aAbBbBaA
    BbAaAaBb
    bBdDcCaA
    AaCcDdBb
    bBaAaAbB
    AaBbBbAa
}
set mim_plates {
    A {i_p i_n}  B {i_n i_p}  C {i_p vss}  D {i_n vss}
    a {q_p q_n}  b {q_n q_p}  c {q_p vss}  d {q_n vss}
    x {vss vss}
}
# Track order under and between the unit rows: every node's track runs
# between two vss tracks, so that the four nodes see the same neighbours.
# Odd rows take the order reversed, so that the metal5 drops of every node
# cross the same number of tracks over the array.
set mim_tracks {vss i_p vss i_n vss q_p vss q_n vss}

# Top plates join metal4 tracks in the channel under each unit row through a
# metal5 drop beside the unit; bottom plates join metal2 tracks under the
# units. The via4 stays off the plate, because Magic reads a via4 landing over
# the plate's own contacts as an undersized MIM contact.
proc mim_array {side} {
    set rows [lreverse $::mim_map]
    set count_x [expr {[string length [lindex $rows 0]] + 2}]
    set count_y [expr {[llength $rows] + 2}]
    set count_t [llength $::mim_tracks]
    set half_x [expr {$side / 2.0 + 0.93}]
    set pitch_x [expr {2 * $half_x + 3.2}]
    set channel [expr {1.6 * $count_t + 1.0}]
    set pitch_y [expr {$side + $channel + 1.0}]
    set x0 [expr {$::cursor + 3.5}]
    set x1 [expr {$x0 + $count_x * $pitch_x}]

    for {set r 0} {$r < $count_y} {incr r} {
        set base [expr {$::row_base + $r * $pitch_y}]
        set y [expr {$base + $channel + 0.8 + $side / 2.0}]
        set order [expr {$r % 2 ? [lreverse $::mim_tracks] : $::mim_tracks}]
        for {set c 0} {$c < $count_x} {incr c} {
            if {$r == 0 || $c == 0 || $r == $count_y - 1 || $c == $count_x - 1} {
                set group x
            } else {
                set group [string index [lindex $rows [expr {$r - 1}]] [expr {$c - 1}]]
            }
            lassign [dict get $::mim_plates $group] top bottom
            set x [expr {$x0 + $c * $pitch_x + $half_x}]
            place cap_mim_m3_1 mim_${r}_$c $x $y [list w $side l $side]

            set edge [expr {$x - 0.73 - $side / 2.0}]
            set xt [expr {$edge - 2.0}]
            set yt [expr {$y - $side / 2.0 + 1.2}]
            set yd [expr {$base + 1.0 + 1.6 * [lsearch -exact $order $top]}]
            rect metal4 $xt [expr {$yt - 0.3}] [expr {$edge + 0.6}] [expr {$yt + 0.3}]
            stack $xt $yt 4 5
            rect metal5 [expr {$xt - 1.0}] $yd [expr {$xt + 1.0}] $yt
            stack $xt $yd 4 5

            set xb [expr {$x - 0.73 + $side / 2.0 + 0.6}]
            set yb [expr {$y + 1.1 * ([lsearch -exact $order $bottom] - ($count_t - 1) / 2.0)}]
            stack $xb $yb 2 3
        }
        for {set t 0} {$t < $count_t} {incr t} {
            set net [lindex $order $t]
            lappend ::tracks [list $net [expr {$base + 1.0 + 1.6 * $t}] 4 $x0 $x1]
            lappend ::tracks [list $net [expr {$y + 1.1 * ($t - ($count_t - 1) / 2.0)}] 2 $x0 $x1]
        }
    }
    set ::row_base [expr {$::row_base + $count_y * $pitch_y + $::row_gap}]
}

# =============================================================================
# Floorplan
# =============================================================================

load glemira_integrator -silent
drc off
snap internal

# Transconductor parts: n is the finger count of each device, w and l the
# input pair's finger (2.22/1 um times pw and pl), r and rs the degeneration
# and sink resistor lengths. Each is listed with its inputs and outputs as
# glemira_integrator connects it.
set otas {
    gci {n 28 w 6.66 l 1 r 23.211 rs 39.444 inp q_n inn q_p outp si_p outn si_n}
    gcq {n 28 w 6.66 l 1 r 23.211 rs 39.444 inp i_p inn i_n outp sq_p outn sq_n}
    gxi {n 3  w 8.88 l 4 r 17.287 rs 378.61 inp q_n inn q_p outp si_n outn si_p}
    gxq {n 3  w 8.88 l 4 r 17.287 rs 378.61 inp i_p inn i_n outp sq_n outn sq_p}
}
proc ota {name key} { dict get [dict get $::otas $name] $key }

# ------------------------------------------------------------------ sink resistors
# The cancelling parts' 379 um sink resistors are folded into four strips.
new_row
foreach slice {a b} {
    foreach name {gci gcq} {
        res ${name}_rsp$slice res_high_po_2p85 2.85 [ota $name rs] vss ${name}_ssp$slice
        res ${name}_rsn$slice res_high_po_2p85 2.85 [ota $name rs] vss ${name}_ssn$slice
    }
    foreach name {gxi gxq} {
        set l [expr {[ota $name rs] / 4.0}]
        chain ${name}_rsp$slice res_high_po_2p85 2.85 $l 4 vss ${name}_ssp$slice
        chain ${name}_rsn$slice res_high_po_2p85 2.85 $l 4 vss ${name}_ssn$slice
    }
}
close_row

# ------------------------------------------------------------------ summing rows
# Every device with a terminal on a summing node stands in that node's column,
# and the columns line up through the sink, cascode and input-pair rows. Each
# column holds the main Gc and the cancelling Gc devices that drive its node
# and the cascode's M5, M4 and MC on it.
set cascodes {
    ci {sump si_p sumn si_n outp i_p outn i_n vcmfb cmctl_i}
    cq {sump sq_p sumn sq_n outp q_p outn q_n vcmfb cmctl_q}
}
proc casc {name key} { dict get [dict get $::cascodes $name] $key }

# The path and the side of every Gc and cascode device that drains into a net
proc drivers {net} {
    set path [expr {[string index $net 1] eq "i" ? "i" : "q"}]
    set found {}
    foreach name [list gc$path gx$path] {
        foreach side {p n} {
            if {[ota $name out$side] eq $net} { lappend found $name $side }
        }
    }
    foreach side {p n} {
        if {[casc c$path sum$side] eq $net} { lappend found c$path $side }
    }
    return $found
}

proc summing_row {body {left {}} {right {}}} {
    new_row
    foreach device $left { mos {*}$device }
    set ::cursor [expr {max($::cursor, $::column_x0 - 8.0)}]
    dummy {*}[lindex $::row_ends 0]
    foreach net $::summing index {0 1 2 3} {
        column $index
        uplevel 1 [list set net $net]
        uplevel 1 $body
    }
    column 4
    set ::cursor [expr {$::cursor - 1.2}]
    dummy {*}[lindex $::row_ends 1]
    foreach device $right { mos {*}$device }
    close_row
}

# ------------------------------------------------------------------ sinks
# Sink rows, one a slice: the main sink, then the cancelling one.
set column_x0 30.0
foreach slice {a b} {
    set row_ends [list [list sink_dl$slice nfet_01v8 1 1 2] [list sink_dr$slice nfet_01v8 1 1 2]]
    summing_row {
        foreach {name side} [drivers $net] {
            if {[string match c* $name]} continue
            mos ${name}_ms$side$slice nfet_01v8 1 1 [ota $name n] $net vbn_$slice ${name}_ss$side$slice vss
        }
    }
}

# ------------------------------------------------------------------ cascode NMOS
# M5 and M4 of both slices and MC; the M4B gate switches of each path stand
# outside the columns, I at the left and Q at the right.
set row_ends {{casc_dl nfet_01v8 4 1 1} {casc_dr nfet_01v8 4 1 1}}
set switches {}
foreach name {ci cq} {
    dict set switches $name [list \
        [list ${name}_msn nfet_01v8 1 0.15 1 [casc $name vcmfb] rb ${name}_g4b vss] \
        [list ${name}_msd nfet_01v8 1 0.5 1 ${name}_g4b rbn vss vss]]
}
summing_row {
    foreach {name side} [drivers $net] {
        if {![string match c* $name]} continue
        set node [casc $name out$side]
        mos ${name}_m5a$side nfet_01v8 4 0.26 2 $node vnc_a $net vss
        mos ${name}_m5b$side nfet_01v8 4 0.26 2 $node vnc_b $net vss
        mos ${name}_m4a$side nfet_01v8 4 1 2 $net [casc $name vcmfb] ${name}_s4a$side vss
        mos ${name}_m4b$side nfet_01v8 4 1 2 $net ${name}_g4b ${name}_s4b$side vss
        mos ${name}_mc$side nfet_01v8 2 0.75 1 $net rbn $net vss
    }
} [dict get $switches ci] [dict get $switches cq]

# ------------------------------------------------------------------ input pairs
# Input-pair rows, one a slice: the main Gc device, then the cancelling one.
# The device that drains into outp is the one whose gate is inn. Each end
# dummy has the finger of the device beside it.
foreach slice {a b} {
    set row_ends [list [list pair_dl$slice pfet_01v8_lvt 6.66 1 2] [list pair_dr$slice pfet_01v8_lvt 8.88 4 1]]
    summing_row {
        foreach {name side} [drivers $net] {
            if {[string match c* $name]} continue
            set input [expr {$side eq "p" ? "n" : "p"}]
            mos ${name}_m$input$slice pfet_01v8_lvt [ota $name w] [ota $name l] [ota $name n] $net [ota $name in$input] \
                ${name}_s$input$slice ${name}_tail$slice
        }
    }
}

# ------------------------------------------------------------------ degeneration resistors
# Each resistor is two series halves, placed I p, I n, Q p, Q n and mirrored,
# so that p and n and I and Q share one centroid.
new_row
foreach slice {a b} {
    foreach pair {{gci gcq} {gxi gxq}} {
        lassign $pair first second
        set order [list $first p 1 $first n 1 $second p 1 $second n 1 \
                        $second n 2 $second p 2 $first n 2 $first p 2]
        foreach {name side half} $order {
            set l [expr {[ota $name r] / 2.0}]
            set mid ${name}_r$side${slice}_mid
            if {$half == 1} {
                res ${name}_r$side${slice}_1 res_high_po_2p85 2.85 $l ${name}_tail$slice $mid
            } else {
                res ${name}_r$side${slice}_2 res_high_po_2p85 2.85 $l $mid ${name}_s$side$slice
            }
        }
    }
}
close_row

# ------------------------------------------------------------------ tails
foreach slice {a b} {
    new_row
    dummy tail_dl$slice pfet_01v8 8 4 2
    foreach {name half} {gci 1 gcq 1 gcq 2 gci 2} {
        mos ${name}_mt${slice}_$half pfet_01v8 8 4 14 ${name}_tail$slice vbp_$slice vdd vdd
    }
    dummy tail_dr$slice pfet_01v8 8 4 2
    foreach name {gxi gxq} {
        mos ${name}_mt$slice pfet_01v8 8 4 3 ${name}_tail$slice vbp_$slice vdd vdd
    }
    close_row
}

# ------------------------------------------------------------------ cascode resistors
new_row
foreach name {ci cq} {
    foreach side {p n} {
        foreach slice {a b} {
            res ${name}_r4$slice$side res_high_po_1p41 1.41 46.254 vss ${name}_s4$slice$side
        }
    }
}
foreach name {ci cq} {
    foreach side {p n} {
        foreach slice {a b} {
            res ${name}_r7$slice$side res_high_po_1p41 1.41 89.638 vdd ${name}_s7$slice$side
        }
    }
}
close_row

# ------------------------------------------------------------------ cascode PMOS
new_row
foreach name {ci cq} {
    foreach side {p n} {
        mos ${name}_m7a$side pfet_01v8_lvt 8 4 6 ${name}_x$side vbm_a ${name}_s7a$side vdd
        mos ${name}_m7b$side pfet_01v8_lvt 2 1 6 ${name}_x$side vbm_b ${name}_s7b$side vdd
        mos ${name}_m6$side pfet_01v8_lvt 4 0.6 6 [casc $name out$side] vpc ${name}_x$side vdd
    }
    mos ${name}_msp pfet_01v8_lvt 2 0.35 1 ${name}_g4b rbn [casc $name vcmfb] vdd
}
close_row

# ------------------------------------------------------------------ CMFB amplifiers
# The error pair stands as single fingers A B B A, and the integrator and
# steering pairs side by side, each group between two dummies.
set cmfbs {
    mi {outp i_p outn i_n vcmfb cmfb_i}
    mq {outp q_p outn q_n vcmfb cmfb_q}
}
proc cmfb {name key} { dict get [dict get $::cmfbs $name] $key }

new_row
foreach name {mi mq} {
    set fb [cmfb $name vcmfb]
    dummy ${name}_dl pfet_01v8_lvt 2 1 1
    foreach unit {a b b a} index {1 1 2 2} {
        if {$unit eq "a"} {
            mos ${name}_ma$index pfet_01v8_lvt 2 1 1 ${name}_da ${name}_vs ${name}_tp ${name}_tp
        } else {
            mos ${name}_mb$index pfet_01v8_lvt 2 1 1 ${name}_db vcm ${name}_tp ${name}_tp
        }
    }
    dummy ${name}_dr pfet_01v8_lvt 2 1 1
    mos ${name}_mt pfet_01v8 8 4 1 ${name}_tp vbp_a vdd vdd
    mos ${name}_mp pfet_01v8 8 4 2 $fb vbp_a vdd vdd
    dummy ${name}_dil pfet_01v8_lvt 6 6 1
    mos ${name}_mia pfet_01v8_lvt 6 6 1 ${name}_ia vcm ${name}_ti ${name}_ti
    mos ${name}_mib pfet_01v8_lvt 6 6 1 ${name}_ib ${name}_vs ${name}_ti ${name}_ti
    dummy ${name}_dir pfet_01v8_lvt 6 6 1
    dummy ${name}_dql pfet_01v8_lvt 4 1 1
    mos ${name}_mqa pfet_01v8_lvt 4 1 1 ${name}_ta ${name}_q ${name}_tq ${name}_tq
    mos ${name}_mqb pfet_01v8_lvt 4 1 1 ${name}_tb vcm ${name}_tq ${name}_tq
    dummy ${name}_dqr pfet_01v8_lvt 4 1 1
}
close_row

# The 20 um long sources of the integrator and the trim
new_row
foreach name {mi mq} {
    mos ${name}_mti0 pfet_01v8 0.42 20 1 ${name}_tis vbp_a vdd vdd
    mos ${name}_mti1 pfet_01v8 0.42 20 1 ${name}_ti vbp_a ${name}_tis vdd
    mos ${name}_mps0 pfet_01v8 0.42 20 1 ${name}_pss vbp_a vdd vdd
    mos ${name}_mps1 pfet_01v8 0.42 20 1 ${name}_q vbp_a ${name}_pss vdd
    mos ${name}_mtq pfet_01v8 0.42 20 1 ${name}_tq vbp_a vdd vdd
}
close_row

# Diodes and mirror of the error pair between dummies, then the M4A replica,
# the integrator's NMOS and the trim mirrors
new_row
foreach name {mi mq} {
    set fb [cmfb $name vcmfb]
    dummy ${name}_dnl nfet_01v8 4.2 2 1
    mos ${name}_mna nfet_01v8 4.2 2 1 ${name}_da ${name}_da vss vss
    mos ${name}_mnm nfet_01v8 4 2 1 $fb ${name}_da vss vss
    mos ${name}_mnb nfet_01v8 4.2 2 1 ${name}_db ${name}_db vss vss
    dummy ${name}_dnr nfet_01v8 4.2 2 1
    mos ${name}_mda nfet_01v8 4 1 1 $fb $fb ${name}_md vss
    mos ${name}_mdb nfet_01v8 4 1 1 ${name}_md $fb ${name}_sd vss
    mos ${name}_mnia nfet_01v8 1 4 1 ${name}_ia ${name}_ia vss vss
    mos ${name}_mnib nfet_01v8 1 4 1 ${name}_ib ${name}_ia vss vss
    mos ${name}_mns nfet_01v8 1 4 2 ${name}_q ${name}_ib vss vss
    mos ${name}_mnta nfet_01v8_lvt 1 1 1 ${name}_ta ${name}_ta vss vss
    mos ${name}_mntb nfet_01v8_lvt 1 1 1 ${name}_tb ${name}_tb vss vss
    mos ${name}_mntm nfet_01v8_lvt 1 1 4 $fb ${name}_ta vss vss
    mos ${name}_mntd nfet_01v8_lvt 1 1 4 ${name}_da ${name}_tb vss vss
}
close_row

# ------------------------------------------------------------------ CMFB capacitors
new_row
foreach name {mi mq} {
    mim ${name}_cbp 11.3 ${name}_vs [cmfb $name outp]
    mim ${name}_cbn 11.3 ${name}_vs [cmfb $name outn]
    mim ${name}_cf 6.5 ${name}_vs [cmfb $name vcmfb]
    mim ${name}_ci 8.5 ${name}_ib ${name}_q
}
close_row

# ------------------------------------------------------------------ CMFB sense strings
# 3.7 MOhm a side as ten 400 um strips; the replica resistor RD as four R4.
new_row
foreach name {mi mq} {
    sense ${name}_rs 400 10 [cmfb $name outp] [cmfb $name outn] ${name}_vs
    chain ${name}_rd res_high_po_1p41 1.41 46.25 4 ${name}_sd vss
}
close_row

# ------------------------------------------------------------------ MIM array
new_row
mim_array $mim_side

# =============================================================================
# Tracks, spines and ports
# =============================================================================

set reach_low  {}
set reach_high {}
set uses       {}
foreach t $tracks {
    lassign $t net y
    dict incr uses $net
    if {![dict exists $reach_low $net] || $y < [dict get $reach_low $net]} { dict set reach_low $net $y }
    if {![dict exists $reach_high $net] || $y > [dict get $reach_high $net]} { dict set reach_high $net $y }
}

foreach group $matched {
    set low  [tcl::mathfunc::min {*}[lmap net $group {dict get $reach_low $net}]]
    set high [tcl::mathfunc::max {*}[lmap net $group {dict get $reach_high $net}]]
    foreach net $group {
        dict set reach_low $net $low
        dict set reach_high $net $high
    }
}

# The node and summing-node spines take every other column next to the rows,
# each between two vss lines (- below), so that matched nets see the same
# neighbours. The other spines share columns where their spans do not overlap.
set reserved {- q_n - q_p - i_n - i_p vss}
set spine_x  {}
set shields  {}
foreach net $reserved column [lsearch -all $reserved *] {
    set x [expr {-2.0 - 2 * $column * $spine_pitch}]
    if {$net ne "-"} {
        dict set spine_x $net $x
        continue
    }
    set span {}
    foreach side {-1 1} {
        set other [lindex $reserved [expr {$column + $side}]]
        if {$other ne "" && $other ne "-" && $other ne "vss"} {
            lappend span [dict get $reach_low $other] [dict get $reach_high $other]
        }
    }
    lappend shields [list $x [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]]
}

set columns  {}
set global   [lsort -command {apply {{a b} {
    expr {[dict get $::reach_low $a] < [dict get $::reach_low $b] ? -1 : 1}
}}} [dict keys $uses]]
foreach net $global {
    if {[dict exists $spine_x $net]} continue
    if {[dict get $uses $net] < 2 && [lsearch -exact $ports $net] < 0} continue
    set low [dict get $reach_low $net]
    set column 0
    while {$column < [llength $columns] && [lindex $columns $column] > $low - 2.0} { incr column }
    if {$column == [llength $columns]} { lappend columns 0 }
    lset columns $column [dict get $reach_high $net]
    dict set spine_x $net [expr {-2.0 - (2 * [llength $reserved] + $column) * $spine_pitch}]
}

foreach t $tracks {
    lassign $t net y layer low high
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set start [tcl::mathfunc::min {*}[lmap other [partners $net] {dict get $spine_x $other}]]
        if {$layer == 2} {
            rect metal2 [expr {$start - 0.25}] [expr {$y - 0.2}] $high [expr {$y + 0.2}]
            stack $x $y 2 3
        } else {
            rect metal4 [expr {$start - 0.25}] [expr {$y - 0.6}] $high [expr {$y + 0.6}]
            stack $x $y 3 4
        }
    } else {
        rect metal2 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
    }
    if {$net ne "vss"} continue
    foreach shield $shields {
        lassign $shield x bottom top
        if {$y < $bottom || $y > $top} continue
        stack $x $y [expr {$layer == 2 ? 2 : 3}] [expr {$layer == 2 ? 3 : 4}]
    }
}

dict for {net x} $spine_x {
    rect metal3 [expr {$x - 0.2}] [dict get $reach_low $net] [expr {$x + 0.2}] [dict get $reach_high $net]
}
foreach shield $shields {
    lassign $shield x bottom top
    rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
}

# summing-node spines, labelled at their foot
foreach net $summing {
    set ys [lmap strip $sum_strips {expr {[lindex $strip 0] eq $net ? [lindex $strip 1] : [continue]}}]
    set x [dict get $sum_spine_x $net]
    set low [tcl::mathfunc::min {*}$ys]
    rect metal4 [expr {$x - 0.25}] [expr {$low - 0.2}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    box [format %.3fum [expr {$x - 0.25}]] [format %.3fum [expr {$low - 0.2}]] \
        [format %.3fum [expr {$x + 0.25}]] [format %.3fum [expr {$low + 0.2}]]
    label $net c metal4
    port make
}

foreach net $ports {
    if {[lsearch -exact $summing $net] >= 0} continue
    set x [dict get $spine_x $net]
    set y [dict get $reach_low $net]
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum $y] [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.4}]]
    label $net c metal3
    port make
}

file mkdir [file dirname $out]
gds write $out
puts "glemira_integrator: [llength [dict keys $spine_x]] spines, [llength $tracks] tracks, written to $out"
quit -noprompt
