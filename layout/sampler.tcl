# Sampler core layout

source [file join [file dirname [info script]] devices.tcl]

# Draw on the left half as the mirror image of the right
proc mirror_rect {layer x y x0 y0 x1 y1} {
    if {$x < 0} {
        rect $layer [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]
    } else {
        rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

# Bootstrapped switch

namespace eval bootswitch {
    variable origin_x 0.0
    variable origin_y 0.0
    variable span 0.0
    variable mirror 0
}

# Round to the 5 nm grid
proc bootswitch::grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

# Map a local rectangle into the edit cell and put the box on it
proc bootswitch::frame {x0 y0 x1 y1} {
    variable origin_x
    variable origin_y
    variable span
    variable mirror
    if {$mirror} {
        set x0 [expr {$span - $x0}]
        set x1 [expr {$span - $x1}]
    }
    set rect [list [grid [expr {$origin_x + min($x0, $x1)}]] \
        [grid [expr {$origin_y + min($y0, $y1)}]] \
        [grid [expr {$origin_x + max($x0, $x1)}]] \
        [grid [expr {$origin_y + max($y0, $y1)}]]]
    box values {*}[lmap value $rect {string cat $value um}]
    return $rect
}

# Paint a local rectangle
proc bootswitch::rect {layer x0 y0 x1 y1} {
    frame $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a rectangle centred on a point
proc bootswitch::pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Label a net on a local rectangle
proc bootswitch::tag {text layer x0 y0 x1 y1} {
    frame $x0 $y0 $x1 $y1
    label $text c $layer
}

# Widen a pad along the wire that it joins (h or v)
proc bootswitch::stretch {size extra direction} {
    if {$direction eq "h"} {
        return [list [expr {$size + 2 * $extra}] $size]
    }
    return [list $size [expr {$size + 2 * $extra}]]
}

# Draw contacts with their metal pads
proc bootswitch::mcon {x y {direction v}} {
    pad metal1 $x $y {*}[stretch 0.23 0.03 $direction]
    pad mcon $x $y 0.17 0.17
}

proc bootswitch::via1 {x y {lower v} {upper h}} {
    pad metal1 $x $y {*}[stretch 0.26 0.03 $lower]
    pad metal2 $x $y {*}[stretch 0.26 0.03 $upper]
    pad via1 $x $y 0.26 0.26
}

proc bootswitch::via2 {x y {lower h} {upper 0.5}} {
    pad metal2 $x $y {*}[stretch 0.28 0.045 $lower]
    pad metal3 $x $y $upper $upper
    pad via2 $x $y 0.28 0.28
}

proc bootswitch::via3 {x y} {
    pad metal3 $x $y 0.5 0.5
    pad metal4 $x $y 0.5 0.5
    pad via3 $x $y 0.32 0.32
}

# Place a cell by its origin, mirrored with the switch
proc bootswitch::place {cell name x y {orientation 0}} {
    variable origin_x
    variable origin_y
    variable span
    variable mirror
    if {$mirror} {
        set x [expr {$span - $x}]
        set orientation [dict get {0 h h 0 90 90h 90h 90} $orientation]
    }
    set instance [getcell $cell $orientation child 0 0 parent \
        [grid [expr {$origin_x + $x}]]um [grid [expr {$origin_y + $y}]]um]
    select cell $instance
    identify $name
}

# Half width of a transistor's guard ring, outer edge
proc bootswitch::half {nf l} {
    if {$nf == 1} {
        return [expr {$l / 2.0 + 0.145 + 0.655}]
    }
    return [expr {$nf * 0.24 + 0.655}]
}

# Place a transistor with its guard ring's outer edge at bottom. The
# offsets follow the kit's generator at L = 0.15 um (any nf) and at
# L = 0.5 um (nf = 1).
proc bootswitch::mos {name model w l nf x bottom} {
    set pad [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set ring_y [expr {$w / 2.0 + $pad + 0.51}]
    set y [expr {$bottom + $ring_y + 0.085}]
    if {$nf == 1} {
        set offset [expr {$l / 2.0 + 0.145}]
        set strips [list [expr {$x - $offset}] [expr {$x + $offset}]]
    } else {
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$x + ($k - $nf / 2.0) * 0.48}]
        }
    }
    place [generate sky130_fd_pr__$model w $w l $l nf $nf] $name $x $y
    dict create x $x y $y strips $strips nf $nf \
        low [expr {$y - $w / 2.0}] high [expr {$y + $w / 2.0}] \
        bottom_pad [expr {$y - $w / 2.0 - $pad}] top_pad [expr {$y + $w / 2.0 + $pad}] \
        ring_y $ring_y
}

# Source or drain strip k, counted from the west
proc bootswitch::strip {device k} {
    lindex [dict get $device strips] $k
}

# Gate contact of finger k; the generator contacts fingers of short
# multi-finger devices at the bottom and the top in turn.
proc bootswitch::finger {device k} {
    set nf [dict get $device nf]
    expr {[dict get $device x] + ($k + 0.5 - $nf / 2.0) * 0.48}
}

# Join rectangle of a net, as placed in the edit cell
proc bootswitch::edge {layer x0 y0 x1 y1} {
    list $layer {*}[frame $x0 $y0 $x1 $y1]
}

# bootswitch side width fingers cap tracked top phase phase_n x y flip
#
# Draws one bootstrapped switch into the edit cell with the kit's device
# generators: MS of width um in fingers fingers, CB of cap x cap um, and
# the other devices at the sizes of the sampler's device list. The inner
# nets gate_, boost_, lower_, hold_, ctl_ and cas_, each followed by side,
# are labelled on metal. (x, y) is the lower left corner of the bounding
# box in um, on the 5 nm grid. With flip 0, tracked joins on the west edge
# and top on the east edge, beside which the capacitor array is placed;
# flip 1 mirrors the switch about its own vertical centre line.
#
# Returns a dict of rectangles in um, bbox {x0 y0 x1 y1} and a
# {layer x0 y0 x1 y1} for each join:
#   tracked   metal2 on the tracked edge
#   top       metal3 on the opposite edge
#   phase     metal2 rail along the top edge, the whole width
#   vdd       metal2 rail below phase, the whole width
#   vss       metal2 rail above phase_n, the whole width
#   phase_n   metal2 rail along the bottom edge, the whole width
# A horizontal bus meets the rails at either end. Two switches must not
# abut on a tracked or top edge, where their joins would touch.
proc bootswitch {side width fingers cap tracked top phase phase_n x y flip} {
    bootswitch::draw $side $width $fingers $cap $tracked $top $phase $phase_n $x $y $flip
}

proc bootswitch::draw {side width fingers cap tracked top phase phase_n x y flip} {
    variable origin_x
    variable origin_y
    variable span
    variable mirror
    set finger_width [expr {double($width) / $fingers}]
    set cap [expr {double($cap)}]
    set gap 0.35

    # Stack the rows: the main switch's row on the phase_n side, then the
    # discharge row, then the p-channel row below the vdd rail
    set n1 1.5
    set n2 [expr {$n1 + max(4.0, $finger_width) + 1.74 + $gap}]
    set well [expr {$n2 + 2 * 2.74 + $gap + 0.4}]
    set lower_y [expr {$n1 + 1.6}]
    set tracked_y [expr {$n1 + 2.2}]
    set top_y [expr {$n1 + 2.8}]

    # Set the outline: rails on both edges, the capacitor column on the west
    set height [expr {max($well + 6.68, $cap + 0.5)}]
    set phase_n_rail {0.0 0.4}
    set vss_rail {0.7 1.2}
    set vdd_rail [list [expr {$height - 1.2}] [expr {$height - 0.7}]]
    set phase_rail [list [expr {$height - 0.4}] $height]
    set plate_x [expr {0.3 + $cap / 2.0 + 0.93}]
    set plate_east [expr {0.3 + $cap + 1.86}]
    set strap [list $plate_east [expr {$plate_east + 0.6}]]
    set west [expr {[lindex $strap 1] + 0.3}]

    # Set the columns of the three rows
    set mh_x [expr {$west + [half 2 0.15]}]
    set mc_x [expr {$mh_x + [half 2 0.15] + $gap + [half 1 0.15]}]
    set mb_x [expr {$mc_x + 2 * [half 1 0.15] + $gap}]
    set ms_x [expr {$mb_x + [half 1 0.15] + $gap + [half $fingers 0.15]}]
    set mn_x [expr {$west + [half 1 0.5]}]
    set mj_x [expr {$mn_x + [half 1 0.5] + $gap + [half 1 0.15]}]
    set mx_x [expr {$mj_x + 2 * [half 1 0.15] + $gap}]
    set md_x [expr {$mx_x + 2 * [half 1 0.15] + $gap}]
    set mi_x [expr {$west + [half 1 0.15] + 0.18}]
    set my_x [expr {$mi_x + 2 * [half 1 0.15] + $gap}]
    set mt_x [expr {$my_x + 2 * ([half 1 0.15] + 0.18) + 1.27}]
    set mp_x [expr {$mt_x + 2 * [half 1 0.15] + $gap}]
    set ms_side [expr {$ms_x + [half $fingers 0.15] - 0.655 + 0.39}]

    # Set the origin and the width, which keeps the boost n-well half the
    # n-well spacing inside the east edge
    set origin_x [expr {double($x)}]
    set origin_y [expr {double($y)}]
    set mirror $flip
    set span [expr {max($ms_x + [half $fingers 0.15] + 0.4, $mp_x + [half 1 0.15] + 0.18 + 0.64)}]

    # Place the bootstrap capacitor with its bottom-plate contact on the west
    place [generate sky130_fd_pr__cap_mim_m3_1 w $cap l $cap] CB$side \
        $plate_x [expr {$height / 2.0}] h

    # Place the transistors
    set ms [mos MS$side nfet_01v8 $finger_width 0.15 $fingers $ms_x $n1]
    set mb [mos MB$side nfet_01v8 4 0.15 1 $mb_x $n1]
    set mc [mos MC$side nfet_01v8 4 0.15 1 $mc_x $n1]
    set mh [mos MH$side nfet_01v8 4 0.15 2 $mh_x $n1]
    set mn [mos MN$side nfet_01v8 1 0.5 1 $mn_x $n2]
    set mk [mos MK$side nfet_01v8 1 0.5 1 $mn_x [expr {$n2 + 2.74 + $gap}]]
    set mj [mos MJ$side nfet_01v8_lvt 2 0.15 1 $mj_x $n2]
    set mf [mos MF$side nfet_01v8 0.42 0.15 1 $mj_x [expr {$n2 + 3.57}]]
    set mx [mos MX$side nfet_01v8 4 0.15 1 $mx_x $n2]
    set md [mos MD$side nfet_01v8 4 0.15 1 $md_x $n2]
    set mi [mos MI$side pfet_01v8 2 0.15 1 $mi_x [expr {$well + 0.18}]]
    set my [mos MY$side pfet_01v8 2 0.15 1 $my_x [expr {$well + 0.18}]]
    set mt [mos MT$side pfet_01v8_hvt 2 0.15 1 $mt_x [expr {$well + 0.18}]]
    set mp [mos MP$side pfet_01v8 3 0.15 1 $mp_x [expr {$well + 0.18}]]

    # Widen the single-finger gate contacts to the metal1 minimum area
    foreach device [list $mb $mc $mj $mf $mx $md $mi $my $mt $mp] {
        foreach level [list [dict get $device bottom_pad] [dict get $device top_pad]] {
            pad metal1 [dict get $device x] $level 0.42 0.23
        }
    }

    # Place the hold and cascode capacitors over the first row, contacts
    # down. Magic's rules keep a MIM plate 1.34 um from unrelated metal3
    # (capm.11), so vss and phase_n cross this row on metal1 and the gate
    # trunk starts above CD.
    set ch_x [expr {[lindex $strap 1] + 1.14 + 1.2}]
    set cd_x [expr {$ch_x + 1.2 + 1.14 + 1.7}]
    place [generate sky130_fd_pr__cap_mim_m3_1 w 3 l 2] CH$side $ch_x [expr {0.21 + 1.93}] 90
    place [generate sky130_fd_pr__cap_mim_m3_1 w 3 l 3] CD$side $cd_x [expr {0.21 + 2.43}] 90

    # Draw the rails
    foreach rail [list $phase_n_rail $vss_rail $vdd_rail $phase_rail] {
        rect metal2 0 [lindex $rail 0] $span [lindex $rail 1]
    }
    set vss_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    set phase_n_y [expr {([lindex $phase_n_rail 0] + [lindex $phase_n_rail 1]) / 2.0}]
    set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    set phase_y [expr {$height - 0.22}]

    # Tie the CH and CD bottom plates to vss
    foreach cap_x [list $ch_x $cd_x] {
        via2 $cap_x $vss_y h 0.33
    }

    # Tap the guard rings of MH, MN and MK from a vss strap on their west side
    set ring_west [expr {$west + 0.085}]
    rect metal1 [expr {$ring_west - 0.115}] [expr {$vss_y - 0.16}] \
        [expr {$ring_west + 0.115}] [expr {[dict get $mk y] + [dict get $mk ring_y]}]
    via1 $ring_west $vss_y
    foreach device [list $mh $mn $mk] {
        set reach [expr {[dict get $device ring_y] - 0.3}]
        for {set tap [expr {-$reach}]} {$tap <= $reach} {set tap [expr {$tap + 0.6}]} {
            mcon $ring_west [expr {[dict get $device y] + $tap}]
        }
    }

    # Tap the other first-row rings down to the vss rail
    foreach {device offset} [list $mc 0.55 $mb -0.55 $ms 0.0] {
        set tap_x [expr {[dict get $device x] + $offset}]
        set ring_bottom [expr {[dict get $device y] - [dict get $device ring_y]}]
        rect metal1 [expr {$tap_x - 0.15}] [expr {$vss_y - 0.16}] \
            [expr {$tap_x + 0.15}] [expr {$ring_bottom + 0.145}]
        mcon $tap_x $ring_bottom h
        via1 $tap_x $vss_y
    }

    # Drop the vss sources of MH and MC to the rail
    foreach device [list $mh $mc] {
        set source [strip $device 1]
        set via_y [expr {[dict get $device low] + 0.16}]
        via1 $source $via_y v v
        rect metal2 [expr {$source - 0.13}] [lindex $vss_rail 0] \
            [expr {$source + 0.13}] $via_y
    }

    # Drive MC from phase_n through its bottom gate contact
    set pad_y [dict get $mc bottom_pad]
    rect metal1 [expr {$mc_x - 0.145}] [expr {$phase_n_y - 0.16}] \
        [expr {$mc_x + 0.145}] [expr {$pad_y + 0.115}]
    via1 $mc_x $phase_n_y

    # Route lower along the first row to the strap beside the capacitor
    set strap_x [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
    rect metal2 $strap_x [expr {$lower_y - 0.15}] [strip $mb 0] [expr {$lower_y + 0.15}]
    foreach drain [list [strip $mh 0] [strip $mh 2] [strip $mc 0] [strip $mb 0]] {
        via1 $drain $lower_y
    }
    via2 $strap_x $lower_y h 0.5

    # Route tracked from the west edge to MB and the odd strips of MS
    set last_odd [strip $ms [expr {$fingers % 2 ? $fingers : $fingers - 1}]]
    rect metal2 0 [expr {$tracked_y - 0.15}] $last_odd [expr {$tracked_y + 0.15}]
    rect metal2 0 [expr {$tracked_y - 0.3}] 0.6 [expr {$tracked_y + 0.3}]
    via1 [strip $mb 1] $tracked_y
    for {set k 1} {$k < $fingers + 1} {incr k 2} {
        via1 [strip $ms $k] $tracked_y
    }

    # Route top from the even strips of MS to the east edge
    rect metal2 [strip $ms 0] [expr {$top_y - 0.15}] $span [expr {$top_y + 0.15}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        via1 [strip $ms $k] $top_y
    }
    via2 [expr {$span - 0.3}] $top_y h 0.6

    # Join the gates of MB and MS: bottom contacts, top contacts and a
    # strap on the east side of MS, which carries the gate up as well
    set bar_y [dict get $ms bottom_pad]
    set high_y [dict get $ms top_pad]
    set side_top [expr {max($high_y + 0.115, $n1 + 5.25)}]
    rect metal1 [expr {$mb_x - 0.145}] [expr {$bar_y - 0.115}] \
        [expr {$ms_side + 0.1}] [expr {$bar_y + 0.115}]
    rect metal1 [expr {[finger $ms [expr {min(1, $fingers - 1)}]] - 0.145}] [expr {$high_y - 0.115}] \
        [expr {$ms_side + 0.1}] [expr {$high_y + 0.115}]
    rect metal1 [expr {$ms_side - 0.1}] [expr {$bar_y - 0.115}] \
        [expr {$ms_side + 0.1}] $side_top
    set trunk_low [expr {$side_top - 0.25}]
    via1 $ms_side $trunk_low v h
    via2 $ms_side $trunk_low h 0.5

    # Join the two gate contacts of MH on its east side and lead hold out
    set mh_side [expr {$mh_x + 0.87}]
    set hold_x [strip $mj 0]
    set mh_high [dict get $mh top_pad]
    rect metal1 [expr {[finger $mh 0] - 0.145}] [expr {$bar_y - 0.115}] \
        [expr {$mh_side + 0.1}] [expr {$bar_y + 0.115}]
    rect metal1 [expr {[finger $mh 1] - 0.145}] [expr {$mh_high - 0.115}] \
        [expr {$mh_side + 0.1}] [expr {$mh_high + 0.115}]
    rect metal1 [expr {$mh_side - 0.1}] [expr {$bar_y - 0.115}] \
        [expr {$mh_side + 0.1}] [expr {$mh_high + 0.115}]
    via1 $mh_side $mh_high h h
    rect metal2 $mh_side [expr {$mh_high - 0.15}] $hold_x [expr {$mh_high + 0.15}]
    via2 $hold_x $mh_high h 0.5

    # Carry phase_n up between MC and MB to the bottom gate contact of MX
    set phase_n_x [expr {($mc_x + $mb_x) / 2.0}]
    set mx_pad [dict get $mx bottom_pad]
    rect metal1 [expr {$phase_n_x - 0.1}] [expr {$phase_n_y - 0.16}] \
        [expr {$phase_n_x + 0.1}] [expr {$mx_pad + 0.115}]
    rect metal1 [expr {$phase_n_x - 0.1}] [expr {$mx_pad - 0.115}] \
        [expr {$mx_x + 0.145}] [expr {$mx_pad + 0.115}]
    via1 $phase_n_x $phase_n_y

    # Bring lower to the sources of MN and MK
    set row_via [expr {$n2 + 1.06}]
    set mk_via [dict get $mk y]
    foreach level [list $row_via $mk_via] {
        rect metal2 $strap_x [expr {$level - 0.13}] [strip $mn 0] [expr {$level + 0.13}]
        via1 [strip $mn 0] $level
        via2 $strap_x $level h 0.5
    }
    rect metal3 [lindex $strap 0] [expr {$lower_y - 0.25}] \
        [lindex $strap 1] [expr {$mk_via + 0.25}]

    # Carry ctl from MN and MK up to the p-channel row
    set ctl_x [strip $mn 1]
    set ctl_y [expr {$well + 0.775}]
    foreach level [list $row_via $mk_via] {
        via1 [strip $mn 1] $level
        via2 $ctl_x $level h 0.5
    }
    rect metal3 [expr {$ctl_x - 0.2}] $row_via [expr {$ctl_x + 0.2}] $ctl_y
    via2 $ctl_x $ctl_y h 0.5

    # Tie the sources of MJ and MX and the second-row rings to vss
    set vss_row [expr {$n2 + 1.56}]
    rect metal2 [expr {$ring_west - 0.13}] [expr {$vss_row - 0.15}] \
        [expr {$md_x - 0.79}] [expr {$vss_row + 0.15}]
    via1 $ring_west $vss_row
    foreach ring [list [expr {$mn_x + 0.965}] [expr {$mj_x - 0.79}] \
        [expr {$mj_x + 0.79}] [expr {$mx_x + 0.79}] [expr {$md_x - 0.79}]] {
        mcon $ring $vss_row
        via1 $ring $vss_row
    }
    via1 [strip $mj 1] $vss_row
    via1 [strip $mx 1] $vss_row

    # Carry hold from MH past the drain of MJ to the p-channel row
    set hold_top [expr {$well + 1.835}]
    via1 $hold_x $row_via
    via2 $hold_x $row_via h 0.5
    rect metal3 [expr {$hold_x - 0.25}] $mh_high [expr {$hold_x + 0.25}] $hold_top

    # Tie MF's gate and drain to the top gate contact of MX, on phase_n,
    # and its source to the hold riser
    set mf_pad [dict get $mf top_pad]
    set mx_top [dict get $mx top_pad]
    rect metal1 [expr {$mj_x - 0.21}] [expr {min($mf_pad, $mx_top) - 0.115}] \
        [expr {$mx_x + 0.21}] [expr {max($mf_pad, $mx_top) + 0.115}]
    rect metal1 [expr {[strip $mf 1] - 0.115}] [expr {[dict get $mf high] - 0.1}] \
        [expr {[strip $mf 1] + 0.115}] $mf_pad
    set mf_source [expr {[dict get $mf y] - 0.05}]
    via1 $hold_x $mf_source
    via2 $hold_x $mf_source h 0.5

    # Join cas between MJ, MX and MD
    set cas_y [dict get $mj top_pad]
    rect metal2 $mj_x [expr {$cas_y - 0.15}] [strip $md 0] [expr {$cas_y + 0.15}]
    via1 $mj_x $cas_y h h
    via1 [strip $mx 0] $cas_y
    via1 [strip $md 0] $cas_y

    # Bring phase down to MN
    set phase_x [expr {$mn_x + [half 1 0.5] + $gap / 2.0}]
    set mn_pad [dict get $mn top_pad]
    via1 $mn_x $mn_pad h h
    rect metal2 $mn_x [expr {$mn_pad - 0.15}] $phase_x [expr {$mn_pad + 0.15}]
    via2 $phase_x $mn_pad h 0.5
    rect metal3 [expr {$phase_x - 0.2}] $mn_pad [expr {$phase_x + 0.2}] $height
    via2 $phase_x $phase_y h 0.4

    # Run gate to MK and the drain of MD above the second row
    set trunk_x $ms_side
    set gate_y [dict get $mk top_pad]
    via1 $mn_x $gate_y h h
    rect metal2 $mn_x [expr {$gate_y - 0.15}] $trunk_x [expr {$gate_y + 0.15}]
    via2 $trunk_x $gate_y h 0.4
    set md_gate [expr {[dict get $md high] - 0.2}]
    via1 [strip $md 1] $md_gate
    rect metal2 [expr {[strip $md 1] - 0.13}] $md_gate [expr {[strip $md 1] + 0.13}] $gate_y

    # Tie the gate of MD to vdd
    set md_pad [dict get $md bottom_pad]
    via1 $md_x $md_pad h h
    via2 $md_x $md_pad h 0.5
    rect metal3 [expr {$md_x - 0.2}] $md_pad [expr {$md_x + 0.2}] $vdd_y
    via2 $md_x $vdd_y h 0.4

    # Route ctl to MY and the gate of MT
    set mt_pad [dict get $mt bottom_pad]
    rect metal2 $ctl_x [expr {$ctl_y - 0.15}] $mt_x [expr {$ctl_y + 0.15}]
    via1 $mt_x $mt_pad h h
    set my_ctl [expr {[dict get $my low] + 0.215}]
    via1 [strip $my 0] $my_ctl v v
    rect metal2 [expr {[strip $my 0] - 0.13}] $ctl_y [expr {[strip $my 0] + 0.13}] $my_ctl

    # Route hold to the drain of MI
    set hold_y [expr {$well + 1.83}]
    rect metal2 [strip $mi 1] [expr {$hold_y - 0.15}] $hold_x [expr {$hold_y + 0.15}]
    via1 [strip $mi 1] $hold_y
    via2 $hold_x $hold_y h 0.5

    # Carry gate up the trunk to MT and MP
    set gate_mt [expr {$well + 1.48}]
    rect metal3 [expr {$trunk_x - 0.2}] $trunk_low [expr {$trunk_x + 0.2}] $gate_mt
    rect metal2 [strip $mt 1] [expr {$gate_mt - 0.15}] $trunk_x [expr {$gate_mt + 0.15}]
    via1 [strip $mt 1] $gate_mt
    via2 $trunk_x $gate_mt h 0.4
    rect metal2 $mp_x [expr {$ctl_y - 0.15}] $trunk_x [expr {$ctl_y + 0.15}]
    via1 $mp_x $ctl_y h h
    via2 $trunk_x $ctl_y h 0.4

    # Route boost from the capacitor's top plate to MT, MP and their well
    set boost_y [expr {$well + 2.48}]
    set plate_top [expr {$plate_x + $cap / 2.0 + 0.535}]
    rect metal4 [expr {$plate_top - 0.5}] [expr {$boost_y - 0.3}] \
        [expr {[strip $mp 0] + 0.25}] [expr {$boost_y + 0.3}]
    foreach device [list $mt $mp] {
        set drain [strip $device 0]
        set ring [expr {[dict get $device x] - 0.79}]
        via1 $drain $boost_y
        via2 $drain $boost_y h 0.5
        via3 $drain $boost_y
        mcon $ring $boost_y
        rect metal1 [expr {$ring - 0.115}] [expr {$boost_y - 0.13}] $drain [expr {$boost_y + 0.13}]
    }

    # Tie the sources and rings of MI, MY and MP to vdd
    foreach {device k} [list $mi 0 $my 1 $mp 1] {
        set source [strip $device $k]
        set via_y [expr {[dict get $device high] - 0.165}]
        via1 $source $via_y v v
        rect metal2 [expr {$source - 0.13}] $via_y [expr {$source + 0.13}] [lindex $vdd_rail 1]
    }
    foreach {device offset} [list $mi -0.55 $my 0.55] {
        set tap_x [expr {[dict get $device x] + $offset}]
        set ring_top [expr {[dict get $device y] + [dict get $device ring_y]}]
        rect metal1 [expr {$tap_x - 0.15}] [expr {$ring_top - 0.145}] \
            [expr {$tap_x + 0.15}] [expr {$vdd_y + 0.16}]
        mcon $tap_x $ring_top h
        via1 $tap_x $vdd_y
    }

    # Drive MI and MY from phase through their top gate contacts
    foreach device [list $mi $my] {
        set gate_x [dict get $device x]
        rect metal1 [expr {$gate_x - 0.145}] [expr {[dict get $device top_pad] - 0.115}] \
            [expr {$gate_x + 0.145}] [expr {$phase_y + 0.16}]
        via1 $gate_x $phase_y
    }

    # Tie the top plate of CH to hold
    set ch_link [expr {$mh_high + 0.65}]
    rect metal4 [expr {$ch_x - 0.2}] 2.5 [expr {$ch_x + 0.2}] [expr {$ch_link + 0.25}]
    rect metal4 [expr {$ch_x - 0.2}] [expr {$ch_link - 0.25}] \
        [expr {$hold_x + 0.25}] [expr {$ch_link + 0.25}]
    via3 $hold_x $ch_link

    # Tie the top plate of CD to cas
    rect metal4 [expr {$cd_x - 0.2}] 3.0 [expr {$cd_x + 0.2}] [expr {$cas_y + 0.25}]
    via3 $cd_x $cas_y
    via2 $cd_x $cas_y h 0.5

    # Label the inner nets
    tag gate_$side metal3 [expr {$trunk_x - 0.2}] [expr {$gate_y + 0.5}] \
        [expr {$trunk_x + 0.2}] [expr {$gate_y + 0.9}]
    tag boost_$side metal4 [expr {$plate_top + 0.5}] [expr {$boost_y - 0.3}] \
        [expr {$plate_top + 1.0}] [expr {$boost_y + 0.3}]
    tag lower_$side metal3 [lindex $strap 0] [expr {$lower_y + 1.0}] \
        [lindex $strap 1] [expr {$lower_y + 1.5}]
    tag hold_$side metal3 [expr {$hold_x - 0.2}] [expr {$n2 + 2.5}] \
        [expr {$hold_x + 0.2}] [expr {$n2 + 3.0}]
    tag ctl_$side metal3 [expr {$ctl_x - 0.2}] [expr {$mk_via + 0.6}] \
        [expr {$ctl_x + 0.2}] [expr {$mk_via + 1.0}]
    tag cas_$side metal2 [expr {[strip $mx 0] + 0.3}] [expr {$cas_y - 0.15}] \
        [expr {[strip $mx 0] + 0.8}] [expr {$cas_y + 0.15}]

    # Label the terminals and collect the join rectangles
    set joins [dict create bbox [lrange [edge metal2 0 0 $span $height] 1 end]]
    dict set joins tracked [edge metal2 0 [expr {$tracked_y - 0.3}] 0.6 [expr {$tracked_y + 0.3}]]
    tag $tracked metal2 0 [expr {$tracked_y - 0.3}] 0.6 [expr {$tracked_y + 0.3}]
    dict set joins top [edge metal3 [expr {$span - 0.6}] [expr {$top_y - 0.3}] $span [expr {$top_y + 0.3}]]
    tag $top metal3 [expr {$span - 0.6}] [expr {$top_y - 0.3}] $span [expr {$top_y + 0.3}]
    foreach {net rail} [list $phase $phase_rail vdd $vdd_rail vss $vss_rail $phase_n $phase_n_rail] \
        key {phase vdd vss phase_n} {
        dict set joins $key [edge metal2 0 [lindex $rail 0] $span [lindex $rail 1]]
        tag $net metal2 0 [lindex $rail 0] 1.0 [lindex $rail 1]
    }

    # Leave nothing selected
    select clear
    return $joins
}

load sampler
units internal
snap internal

# Unit capacitor array
# The m5 strips run in channels between the columns, never over a plate, so
# that the two halves' nets see little of each other. Each unit reaches the
# strips of its own side by m4 tabs, so its side is set by its letter alone.
set pitch_y 7.0
set rows 10
set pattern {
    PNPN
    PNPN
    NPNP
    NPNP
    NPNP
    NPNP
    PNPN
    PNPN
}

# Lay out the left half from the axis outwards: a top channel for the
# column beside the axis, then that column, the sum channel that it shares
# with the next column, the next column, its top channel and the dummies.
# Each channel holds two m5 strips, with 0.6 um to the plates beside it.
# A unit's m3 reaches 2.92 um past its capm centre on the top-plate side
# and 4.38 um on the contact side.
set sum_gap 6.0
set top_gap 3.0
set x [expr {-$top_gap / 2.0 - 0.8}]
set strip(2,topp) $x
set strip(2,topn) [set x [expr {$x - 1.6 - $top_gap}]]
set centre(2) [set x [expr {$x - 0.8 - 0.6 - 4.38}]]
set strip(2,sumn) [set x [expr {$x - 2.92 - 0.6 - 0.8}]]
set strip(2,sump) [set x [expr {$x - 1.6 - $sum_gap}]]
set strip(1,sumn) $strip(2,sumn)
set strip(1,sump) $strip(2,sump)
set centre(1) [set x [expr {$x - 0.8 - 0.6 - 2.92}]]
set strip(1,topp) [set x [expr {$x - 4.38 - 0.6 - 0.8}]]
set strip(1,topn) [set x [expr {$x - 1.6 - $top_gap}]]
set centre(0) [expr {$x - 0.8 - 0.6 - 2.92}]

# Give each column its centre and whether it is mirrored; a mirrored unit
# has its bottom-plate contact on the west. Tabs into the shared sum
# channel leave its two columns at different heights.
set centres [list $centre(0) $centre(1) $centre(2) \
    [expr {-$centre(2)}] [expr {-$centre(1)}] [expr {-$centre(0)}]]
set column_mirror {1 1 0 1 0 0}
set columns [llength $centres]
set swap {sump sumn sumn sump topp topn topn topp}
foreach i {1 2} rise {1.8 -1.8} {
    set channel($i) [dict create rise $rise]
    foreach net {sump sumn topp topn} {
        dict set channel($i) $net $strip($i,$net)
        dict set channel([expr {5 - $i}]) [dict get $swap $net] [expr {-$strip($i,$net)}]
    }
    dict set channel([expr {5 - $i}]) rise $rise
}

proc column_x {i} {
    global centres
    return [lindex $centres $i]
}

proc row_y {j} {
    global pitch_y
    return [expr {$j * $pitch_y}]
}

# Draw in a unit's own frame, where the bottom-plate contact is on the east
proc unit_rect {layer i y x0 y0 x1 y1} {
    global column_mirror
    set x [column_x $i]
    if {[lindex $column_mirror $i]} {
        rect $layer [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]
    } else {
        rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

# Run an m4 tab from a unit to a strip and land it there with a via4
proc tab {i y from strip} {
    set x [column_x $i]
    span m4 [expr {$x + $from}] [expr {$y - 0.25}] $strip [expr {$y + 0.25}]
    rect m4 [expr {$strip - 0.65}] [expr {$y - 0.65}] [expr {$strip + 0.65}] [expr {$y + 0.65}]
    via4 $strip $y
}

# Place the units inside a ring of dummies
# The kit's cell has its capm centre 0.73 um west of its origin.
set unit [generate sky130_fd_pr__cap_mim_m3_1 w 5.44 l 5.44]
set count(p) 0
set count(n) 0
set count(dummy) 0
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set x [column_x $i]
        set y [row_y $j]
        set mirror [lindex $column_mirror $i]
        set origin [expr {$mirror ? $x - 0.73 : $x + 0.73}]
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            set side dummy
            set name CD[incr count(dummy)]
        } else {
            set letter [string index [lindex $pattern [expr {$rows - 2 - $j}]] [expr {$i - 1}]]
            set side [string tolower $letter]
            set name C[string toupper $side][incr count($side)]
        }
        place $unit $name $origin $y $mirror
        set site($i,$j) $side
    }
}

# Tie both plates of every dummy to one m4 ring
set first_x [column_x 0]
set last_x [column_x [expr {$columns - 1}]]
set first_y [row_y 0]
set last_y [row_y [expr {$rows - 1}]]
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        if {$site($i,$j) eq "dummy"} {
            unit_rect m4 $i [row_y $j] -2.525 -2.525 3.9 2.525
        }
    }
}
foreach y [list $first_y $last_y] {
    rect m4 $first_x [expr {$y - 0.5}] $last_x [expr {$y + 0.5}]
}
foreach x [list $first_x $last_x] {
    rect m4 [expr {$x - 0.5}] $first_y [expr {$x + 0.5}] $last_y
}

# Join each unit to the strips of its own side
for {set j 1} {$j < $rows - 1} {incr j} {
    for {set i 1} {$i < $columns - 1} {incr i} {
        set side $site($i,$j)
        set y [row_y $j]
        set east [expr {[lindex $column_mirror $i] ? -1 : 1}]
        set rise [dict get $channel($i) rise]
        tab $i [expr {$y + $rise}] [expr {$east * -2.4}] [dict get $channel($i) sum$side]
        tab $i $y [expr {$east * 3.9}] [dict get $channel($i) top$side]
    }
}

# Buses below and above the array, near and far
set bus(sump) {-5.6 -3.6}
set bus(sumn) {-10.6 -8.6}
set bus(topp) {67.6 69.6}
set bus(topn) {71.2 73.2}

# Run the strips from the units to their buses; the right half takes the
# other net's bus, since the buses swap over at the axis
set top_unit [row_y [expr {$rows - 2}]]
set bottom_unit [row_y 1]
set strip_list {}
for {set i 1} {$i < $columns - 1} {incr i} {
    foreach {net x} [dict remove $channel($i) rise] {
        if {[lsearch $strip_list $x] < 0} {
            lappend strip_list $x
            set bus_net [expr {$x < 0 ? $net : [dict get $swap $net]}]
            lassign $bus($bus_net) y0 y1
            if {[string match sum* $net]} {
                rect m5 [expr {$x - 0.8}] $y0 [expr {$x + 0.8}] [expr {$top_unit + 2.6}]
            } else {
                rect m5 [expr {$x - 0.8}] [expr {$bottom_unit - 1.0}] [expr {$x + 0.8}] $y1
            }
            rect m4 [expr {$x - 0.65}] $y0 [expr {$x + 0.65}] $y1
            via4 $x [expr {($y0 + $y1) / 2.0}]
        }
    }
}

# Cross the near and far buses at the axis
# The near bus of the left half becomes the far bus of the right half, so
# one net changes layer there; this is the only place where the halves
# are not mirror images.
proc crossover {near far} {
    lassign $near n0 n1
    lassign $far f0 f1
    rect m4 -0.5 [expr {min($n0, $f0)}] 0.5 [expr {max($n1, $f1)}]
    rect m5 -2.4 [expr {min($n0, $f0)}] -0.8 [expr {max($n1, $f1)}]
    rect m5 -2.4 $f0 2.4 $f1
    via4 -1.6 [expr {($n0 + $n1) / 2.0}]
    via4 1.6 [expr {($f0 + $f1) / 2.0}]
}

# Draw the buses of one net pair from their outer strips to the crossover
proc buses {near far} {
    global bus strip
    lassign $bus($near) n0 n1
    lassign $bus($far) f0 f1
    set near_reach [expr {0.65 - $strip(1,$near)}]
    set far_reach [expr {0.65 - min($strip(1,$far), $strip(2,$far))}]
    rect m4 -$near_reach $n0 -0.9 $n1
    rect m4 -0.5 $n0 $near_reach $n1
    rect m4 -$far_reach $f0 0.5 $f1
    rect m4 0.9 $f0 $far_reach $f1
    crossover $bus($near) $bus($far)
}

buses sump sumn
buses topp topn

# Bottom-plate switches, mirrored about the axis
set switch_x 9.0
set switch_y -13.5
set rail(vcmi) {-19.7 -19.1}
set rail(phi1e) {-20.9 -20.3}
set rail(vss) {-22.1 -21.5}
set bottom_plate [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 0]
foreach {name x} [list MBSP [expr {-$switch_x}] MBSN $switch_x] {
    set y $switch_y
    place $bottom_plate $name $x $y [expr {$x < 0}]

    # Join the two gates, whose contacts alternate ends
    mirror_rect m1 $x $y 0.095 2.66 1.36 2.89
    mirror_rect m1 $x $y 1.0 -4.4 1.36 2.89
    mirror_rect m1 $x $y -0.385 -3.3 1.36 -3.0
    mirror_rect m1 $x $y -0.385 -3.3 -0.095 -2.66
    foreach layer {m1 m2 m3} {
        mirror_rect $layer $x $y 0.94 -4.46 1.42 -3.94
    }
    mirror_rect via1 $x $y 1.04 -4.36 1.32 -4.04
    mirror_rect via2 $x $y 1.04 -4.36 1.32 -4.04
    mirror_rect m3 $x $y 0.98 [expr {[lindex $rail(phi1e) 0] - $y}] 1.38 -4.04

    # Take the middle diffusion up to the near sum bus on m3
    lassign $bus(sump) y0 y1
    set bus_y [expr {($y0 + $y1) / 2.0}]
    mirror_rect m1 $x $y -0.13 -2.3 0.13 2.3
    mirror_rect via1 $x $y -0.13 -2.2 0.13 2.2
    mirror_rect m2 $x $y -0.14 -2.3 0.14 2.3
    mirror_rect via2 $x $y -0.14 -2.2 0.14 2.2
    mirror_rect m3 $x $y -0.2 -2.25 0.2 [expr {$bus_y - $y}]
    mirror_rect m3 $x $y -0.26 [expr {$bus_y - $y - 0.26}] 0.26 [expr {$bus_y - $y + 0.26}]
    mirror_rect via3 $x $y -0.16 [expr {$bus_y - $y - 0.16}] 0.16 [expr {$bus_y - $y + 0.16}]

    # Join the outer diffusions down to vcmi on m2
    foreach x0 {-0.61 0.35} {
        mirror_rect m1 $x $y $x0 -2.3 [expr {$x0 + 0.26}] 2.3
        mirror_rect via1 $x $y $x0 -2.2 [expr {$x0 + 0.26}] 2.2
        mirror_rect m2 $x $y $x0 -3.9 [expr {$x0 + 0.26}] 2.3
    }
    mirror_rect m2 $x $y -0.61 -3.9 0.61 -3.6
    mirror_rect m2 $x $y -0.2 [expr {[lindex $rail(vcmi) 0] - $y}] 0.2 -3.6

    # Tap the substrate beside the device
    mirror_rect psd $x $y 1.9 -2.6 2.4 2.6
    mirror_rect psc $x $y 2.065 -2.4 2.235 2.4
    mirror_rect li $x $y 2.065 -2.48 2.235 2.48
    mirror_rect m1 $x $y 2.005 [expr {[lindex $rail(vss) 0] - $y}] 2.295 2.4
    mirror_rect mcon $x $y 2.065 -2.3 2.235 2.3
}

# Rails below the switches
lassign $rail(vcmi) y0 y1
rect m2 [expr {-$switch_x - 0.2}] $y0 [expr {$switch_x + 0.2}] $y1
lassign $rail(phi1e) y0 y1
rect m3 [expr {-$switch_x - 1.4}] $y0 [expr {$switch_x + 1.4}] $y1
lassign $rail(vss) y0 y1

# Tie the dummy ring to vss at its lower corners
foreach x [list $first_x $last_x] {
    rect m4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $first_y
    stack m1 m4 [expr {$x - 0.2}] [expr {$y0 + 0.1}] [expr {$x + 0.2}] [expr {$y1 - 0.1}]
}

# Bootstrapped switches, p side left of the array and n side mirrored
# Their east edges face the array, where the top plate joins; their
# rails meet vertical trunks at the west ends. The widths are those that
# bootswitch draws for these sizes.
set input_width 33.51
set flip_width 32.39
set trunk [expr {4.38 + 2.5 - [column_x 0]}]
set inner [expr {$trunk + 4.5}]
set input(p) [bootswitch inp 16 4 20 inp topp phi1 phi1_n [expr {-$inner - $input_width}] 33.0 0]
set input(n) [bootswitch inn 16 4 20 inn topn phi1 phi1_n $inner 33.0 1]
set flip(p) [bootswitch fap 6 2 19 outp topp phi2 phi2_n [expr {-$inner - $flip_width}] 9.5 0]
set flip(n) [bootswitch fan 6 2 19 outn topn phi2 phi2_n $inner 9.5 1]

# Lay a vdd shield between each pair of phase rails. Side by side over the
# whole width, a phase rising beside its own complement lifted that line
# 0.1 V past vdd while turning off its driver, and any other pair still
# lifted a line 0.07 V.
set north(vdd) {76.0 76.8}
set north(phi1) {77.4 78.2}
set north(phi1_n) {80.2 81.0}
set north(phi2) {83.0 83.8}
set north(phi2_n) {85.8 86.6}
set shields {{78.8 79.6} {81.6 82.4} {84.4 85.2}}
set riser_x [expr {$inner + $input_width + 1.5}]

# Order the risers so that no phase runs beside its own complement
foreach net {vss vdd phi1 phi2 phi1_n phi2_n} {
    set riser($net) $riser_x
    set riser_x [expr {$riser_x + 1.4}]
}
set edge [expr {$riser_x + 0.6}]

foreach side {p n} {
    set out [expr {$side eq "p" ? -1 : 1}]

    # Take the top plate of both switches to a trunk beside the array
    lassign $bus(topp) y0 y1
    set low [lindex [dict get $flip($side) top] 2]
    span m4 [expr {$out * $trunk}] $low [expr {$out * ($trunk + 2.0)}] $y1
    span m4 [expr {$out * $trunk}] $y0 [expr {$out * -$strip(1,topp)}] $y1
    foreach switch [list $input($side) $flip($side)] {
        lassign [dict get $switch top] layer x0 y0 x1 y1
        set east [expr {$out < 0 ? $x0 : $x1}]
        span m3 $east $y0 [expr {$out * ($trunk + 0.6)}] $y1
        stack m3 m4 [expr {$out * ($trunk + 1.6)}] [expr {$y0 + 0.1}] \
            [expr {$out * ($trunk + 0.6)}] [expr {$y1 - 0.1}]
    }

    # Bring the tracked terminals out to the cell edge
    foreach switch [list $input($side) $flip($side)] {
        lassign [dict get $switch tracked] layer x0 y0 x1 y1
        span m2 [expr {$out < 0 ? $x1 : $x0}] $y0 [expr {$out * $edge}] $y1
    }

    # Run each rail from its west end to the trunk of its net
    set reach {}
    foreach switch [list $input($side) $flip($side)] phases {{phi1 phi1_n} {phi2 phi2_n}} {
        foreach key {vdd vss phase phase_n} net [list vdd vss {*}$phases] {
            lassign [dict get $switch $key] layer x0 y0 x1 y1
            set x [expr {$out * $riser($net)}]
            span m2 [expr {$out < 0 ? $x0 : $x1}] $y0 [expr {$x + $out * 0.4}] $y1
            stack m2 m3 [expr {$x - 0.2}] [expr {max($y0 + 0.06, $y1 - 0.34)}] \
                [expr {$x + 0.2}] [expr {$y1 - 0.06}]
            dict lappend reach $net [expr {($y0 + $y1) / 2.0}]
        }
    }

    # Run the trunks up to the rails above, and vss down to its rail
    foreach net {vdd phi1 phi1_n phi2 phi2_n} {
        set x [expr {$out * $riser($net)}]
        lassign $north($net) y0 y1
        span m3 [expr {$x - 0.4}] [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.3}] \
            [expr {$x + 0.4}] $y1
        stack m2 m3 [expr {$x - 0.2}] [expr {$y0 + 0.1}] [expr {$x + 0.2}] [expr {$y1 - 0.1}]
    }
    set x [expr {$out * $riser(vdd)}]
    foreach shield $shields {
        lassign $shield y0 y1
        span m3 [expr {$x - 0.4}] [lindex $north(vdd) 1] [expr {$x + 0.4}] $y1
        stack m2 m3 [expr {$x - 0.2}] [expr {$y0 + 0.1}] [expr {$x + 0.2}] [expr {$y1 - 0.1}]
    }
    set x [expr {$out * $riser(vss)}]
    lassign $rail(vss) y0 y1
    span m3 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {[tcl::mathfunc::max {*}[dict get $reach vss]] + 0.3}]
    stack m1 m3 [expr {$x - 0.2}] [expr {$y0 + 0.1}] [expr {$x + 0.2}] [expr {$y1 - 0.1}]
}

# Rails above the switches, and vss under the whole cell
foreach rail_y [concat [lmap name [array names north] {set north($name)}] $shields] {
    lassign $rail_y y0 y1
    rect m2 [expr {-$riser(phi2_n) - 0.5}] $y0 [expr {$riser(phi2_n) + 0.5}] $y1
}
lassign $rail(vss) y0 y1
rect m1 [expr {-$riser(vss) - 0.5}] $y0 [expr {$riser(vss) + 0.5}] $y1

# Label the ports and the probed plates
set ports {vdd vss inp inn outp outn sump sumn vcmi phi1 phi1_n phi1e phi2 phi2_n}
proc port_number {name} {
    global ports
    return [expr {[lsearch $ports $name] + 1}]
}
lassign $bus(sump) y0 y1
tag sump m4 -20 $y0 -19 $y1 [port_number sump]
tag sumn m4 19 $y0 20 $y1 [port_number sumn]
lassign $bus(topp) y0 y1
tag topp m4 -34 $y0 -33 $y1
tag topn m4 33 $y0 34 $y1
lassign $rail(vcmi) y0 y1
tag vcmi m2 -1 $y0 1 $y1 [port_number vcmi]
lassign $rail(phi1e) y0 y1
tag phi1e m3 -1 $y0 1 $y1 [port_number phi1e]
lassign $rail(vss) y0 y1
tag vss m1 -1 $y0 1 $y1 [port_number vss]
foreach name [array names north] {
    lassign $north($name) y0 y1
    tag $name m2 -1 $y0 1 $y1 [port_number $name]
}
foreach side {p n} {
    set out [expr {$side eq "p" ? -1 : 1}]
    foreach switch [list $input($side) $flip($side)] net {in out} {
        lassign [dict get $switch tracked] layer x0 y0 x1 y1
        tag $net$side $layer [expr {$out * ($edge - 1.0)}] $y0 [expr {$out * $edge}] $y1 \
            [port_number $net$side]
    }
}

# Write the layout
select top cell
gds write build/layout/sampler.gds
quit -noprompt
