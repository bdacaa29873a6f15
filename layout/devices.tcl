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
