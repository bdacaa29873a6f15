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
