# Kit device helpers

# Geometry helpers, in microns
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# Paint a via stack between two metals over one area
proc stack {from to xa ya xb yb} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    set y0 [expr {min($ya, $yb)}]
    set y1 [expr {max($ya, $yb)}]
    set metals {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        set margin [expr {[lindex $metals $level] eq "m5" ? 0.16 : 0.1}]
        rect [lindex $metals $level] [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    for {set level $first} {$level < $last} {incr level} {
        rect [lindex $cuts $level] $x0 $y0 $x1 $y1
    }
}

proc tag {name layer xa ya xb yb {port 0}} {
    box values [grid [expr {min($xa, $xb)}]] [grid [expr {min($ya, $yb)}]] \
        [grid [expr {max($xa, $xb)}]] [grid [expr {max($ya, $yb)}]]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# Draw a rectangle from any two corners
proc span {layer xa ya xb yb} {
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc middle {pair} {
    lassign $pair a b
    return [expr {($a + $b) / 2.0}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Place a kit cell by its origin
proc place {cellname instance x y {mirror 0}} {
    set orient [expr {$mirror ? "h" : "0"}]
    getcell $cellname $orient child 0 0 parent [grid $x] [grid $y]
    identify $instance
}

# Reuse a generated device cell when the same parameters come again
proc generate {device args} {
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    set name ${device}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] eq $name} {
        return $name
    }
    return [magic::gencell_makecell sky130::$device {*}$args]
}

# Paint a via from one metal to the next, centred on a point. The lower
# pad of a via1 is wide and its upper pad tall, to fit a strip of the
# kit's transistors below and a riser above.
proc via {lower x y} {
    switch $lower {
        m1 {
            lassign {via1 m2 0.26 0.32 0.26 0.26 0.32} cut upper size lower_x lower_y upper_x upper_y
        }
        m2 {
            lassign {via2 m3 0.28 0.28 0.37 0.5 0.5} cut upper size lower_x lower_y upper_x upper_y
        }
        m3 {
            lassign {via3 m4 0.32 0.5 0.5 0.5 0.5} cut upper size lower_x lower_y upper_x upper_y
        }
    }
    foreach layer [list $lower $upper $cut] width [list $lower_x $upper_x $size] \
        height [list $lower_y $upper_y $size] {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# Place a MOS device of the kit by its centre and return its terminals
# The generator puts metal on the west side of the guard ring only, where
# the body is joined. Strips are counted from the west, and the gate is
# joined on the south pads, so the gate point lies below the diffusion.
proc transistor {name model w l nf x y} {
    place [generate sky130_fd_pr__$model w $w l $l nf $nf viagl 100] $name $x $y
    set pitch [expr {$l + 0.29}]
    set pfet [string match pfet* $model]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.655}]
    set ring_y [expr {$w / 2.0 + ($pfet ? 0.915 : 0.87)}]
    set gate_y [expr {$y - $w / 2.0 - ($pfet ? 0.32 : 0.275)}]

    # Find the strips and the gate pads
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set pad_west [expr {$x + (0.5 - $nf / 2.0) * $pitch - $l / 2.0 + 0.02}]
    set pad_east [expr {$x + ($nf / 2.0 - 0.5) * $pitch + $l / 2.0 - 0.02}]

    # Join the gate pads of every finger
    rect m1 $pad_west [expr {$gate_y - 0.115}] $pad_east [expr {$gate_y + 0.115}]

    dict create x $x y $y strips $strips gate [list $x $gate_y] \
        body [list [expr {$x - $ring_x + 0.085}] [expr {$y + $ring_y - 0.27}]] \
        ring_x $ring_x ring_y $ring_y
}

# Routing on m3 tracks and m2 risers
# These procedures work on globals of the calling script, which must set
# track_pitch, riser_width and the row's gate_track and strip_track arrays.
# The landings and tracks arrays are filled here.

# Record a riser's landing on a track
proc land {channel net x} {
    global landings
    dict lappend landings($channel) $net $x
}

# Record a channel's tracks in the given order and return its top
# Each track keeps its y and the west and east ends of its landings.
proc channel {channel bottom nets} {
    global landings track_pitch tracks
    foreach net $nets index [lsearch -all $nets *] {
        set xs [dict get $landings($channel) $net]
        lappend tracks($net) [list [expr {$bottom + ($index + 0.5) * $track_pitch}] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return [expr {$bottom + [llength $nets] * $track_pitch}]
}

# Lay out a row's gate channel from base, the row above it and its strip
# channel above that, and return the row's centre and the strip channel's
# bottom
proc row_tracks {base half gate_nets strip_nets} {
    global gate_track strip_track track_pitch
    unset -nocomplain gate_track strip_track
    set gate_top [expr {$base + [llength $gate_nets] * $track_pitch}]
    set centre [expr {$gate_top + 0.6 + $half}]
    set strip_bottom [expr {$centre + $half + 0.6}]
    foreach net $gate_nets index [lsearch -all $gate_nets *] {
        set gate_track($net) [expr {$base + ($index + 0.5) * $track_pitch}]
    }
    foreach net $strip_nets index [lsearch -all $strip_nets *] {
        set strip_track($net) [expr {$strip_bottom + ($index + 0.5) * $track_pitch}]
    }
    list $centre $strip_bottom
}

# Drop an m4 riser from a plate to its track, found by net in the global
# array named by tracks
proc plate_riser {tracks channel net x width top} {
    upvar #0 $tracks track_of
    set track $track_of($net)
    rect m4 [expr {$x - $width / 2.0}] [expr {$track - 0.25}] [expr {$x + $width / 2.0}] $top
    via m3 $x $track
    land $channel $net $x
}

# Place a MIM capacitor by its lower west corner, run its plates to the
# tracks of the global array named by tracks, and return its east edge and top
# The kit's capacitor cell has its top plate 0.73 um west of its origin and
# its bottom plate brought up to an m4 strip on its east side.
proc mim {name side top_net bottom_net x bottom tracks channel} {
    set centre_x [expr {$x + $side / 2.0 + 0.93}]
    set centre_y [expr {$bottom + $side / 2.0 + 0.2}]
    place [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side] $name $centre_x $centre_y
    set plate_bottom [expr {$centre_y - $side / 2.0 + 0.3}]
    plate_riser $tracks $channel $top_net [expr {$centre_x - 0.73}] 1.0 $plate_bottom
    plate_riser $tracks $channel $bottom_net \
        [expr {$centre_x + $side / 2.0 + 0.67}] 0.48 $plate_bottom
    list [expr {$x + $side + 1.86}] [expr {$centre_y + $side / 2.0 + 0.6}]
}

# Tie a body to its rail
proc body_net {model} {
    expr {[string match pfet* $model] ? "vdd" : "vss"}
}

# Paint a via1 with both pads narrow, for strips at the 0.44 um pitch of
# 0.15 um gates, where the usual wide m1 pad would close on the next strip
proc strip_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Run a placed unit's gate, body and strips to the row's tracks
# The strip vias are narrow on no device (wide), on devices shorter than
# 0.5 um (short) or on every device (narrow). The gate pads named in pads
# are widened to pad_height on devices shorter than 0.5 um, because the
# generator draws them under the minimum m1 area.
proc join_unit {unit row nets l {strips wide} {pads {}} {pad_height 0.0}} {
    global gate_track strip_track riser_width
    lassign $nets drain gate source body
    set centre [dict get $unit y]
    set short [expr {$l < 0.5}]

    # Run the gate down to its track
    lassign [dict get $unit gate] gate_x gate_y
    via m1 $gate_x $gate_y
    set track $gate_track($gate)
    rect m2 [expr {$gate_x - $riser_width / 2}] [expr {$track - 0.185}] \
        [expr {$gate_x + $riser_width / 2}] $gate_y
    via m2 $gate_x $track
    land gate$row $gate $gate_x

    # Widen the gate pads of a short device
    if {$short} {
        foreach side $pads {
            set pad_y [expr {$side eq "north" ? 2 * $centre - $gate_y : $gate_y}]
            rect m1 [expr {$gate_x - 0.2}] [expr {$pad_y - $pad_height / 2.0}] \
                [expr {$gate_x + 0.2}] [expr {$pad_y + $pad_height / 2.0}]
        }
    }

    # Run the body and the strips up to their tracks
    set terminals [list $body [dict get $unit body]]
    foreach strip [dict get $unit strips] index [lsearch -all [dict get $unit strips] *] {
        lappend terminals [expr {$index % 2 ? $drain : $source}] [list $strip $centre]
    }
    set narrow [expr {$strips eq "narrow" || ($strips eq "short" && $short)}]
    foreach {net point} $terminals {
        lassign $point riser_x riser_y
        if {$narrow && $riser_y == $centre} {
            strip_via $riser_x $riser_y
        } else {
            via m1 $riser_x $riser_y
        }
        set track $strip_track($net)
        rect m2 [expr {$riser_x - $riser_width / 2}] $riser_y \
            [expr {$riser_x + $riser_width / 2}] [expr {$track + 0.185}]
        via m2 $riser_x $track
        land strip$row $net $riser_x
    }
}
