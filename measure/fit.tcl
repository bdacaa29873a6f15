# Least-squares fits

namespace eval fit {}

# Coefficients c0 to cN of the polynomial of the given order that fits ys
# against xs by least squares. Needs more points than coefficients.
proc fit::polynomial {xs ys order} {
    if {![string is integer -strict $order] || $order < 0} {
        error "fit: order '$order' is not a whole number"
    }
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$count <= $order} {
        error "fit: $count points cannot fix a polynomial of order $order"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "fit: '$value' is not a number"
        }
    }

    # scale x into -1 to 1, so the normal equations stay well conditioned
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x)))}]
    }
    if {$scale == 0.0} {
        set scale 1.0
    }

    # build the normal equations
    set size [expr {$order + 1}]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set powers {}
        set power 1.0
        for {set k 0} {$k < $size} {incr k} {
            lappend powers $power
            set power [expr {$power * $u}]
        }
        for {set row 0} {$row < $size} {incr row} {
            set line [lindex $matrix $row]
            for {set column 0} {$column < $size} {incr column} {
                lset line $column [expr {[lindex $line $column] + [lindex $powers $row] * [lindex $powers $column]}]
            }
            lset line $size [expr {[lindex $line $size] + [lindex $powers $row] * $y}]
            lset matrix $row $line
        }
    }

    set solution [solve $matrix]
    set result {}
    set power 1.0
    foreach value $solution {
        lappend result [expr {$value / $power}]
        set power [expr {$power * $scale}]
    }
    return $result
}

# Solve an augmented square system by Gaussian elimination with partial pivoting.
proc fit::solve {matrix} {
    set size [llength $matrix]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "fit: the points do not fix every coefficient"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
        }
        set top [lindex $matrix $pivot]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set line [lindex $matrix $row]
            set factor [expr {[lindex $line $pivot] / [lindex $top $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset line $column [expr {[lindex $line $column] - $factor * [lindex $top $column]}]
            }
            lset matrix $row $line
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set line [lindex $matrix $row]
        set sum [lindex $line $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $line $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $line $row]}]
    }
    return $solution
}

# Value of the polynomial with coefficients c0 to cN at x.
proc fit::evaluate {coefficients x} {
    set result 0.0
    foreach coefficient [lreverse $coefficients] {
        set result [expr {$result * $x + $coefficient}]
    }
    return $result
}
