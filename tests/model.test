# Model parameter measurement tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {raw sample spectrum fit hold} {
    source [file join $root measure $part.tcl]
}
source [file join $root tests helpers.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc nearly {values expected tolerance} {
    foreach value $values other $expected {
        if {![near $value $other $tolerance]} {
            return 0
        }
    }
    return 1
}

# A hold from reset at 10 ns to the read at 60 ns: a slew at slope V/ns,
# then a settling of time constant tau ns, towards final; 0.05 ns points.
proc hold_raw {path final slope tau} {
    set time {}
    set outp {}
    set outn {}
    set knee [expr {$slope * $tau}]
    set ramp [expr {max(0.0, (abs($final) - $knee) / $slope)}]
    set sign [expr {$final < 0 ? -1.0 : 1.0}]
    for {set step 0} {$step <= 1400} {incr step} {
        set t [expr {$step * 0.05}]
        set elapsed [expr {$t - 10.0}]
        if {$elapsed <= 0} {
            set value 0.0
        } elseif {abs($final) <= $knee} {
            set value [expr {$final * (1 - exp(-$elapsed / $tau))}]
        } elseif {$elapsed < $ramp} {
            set value [expr {$sign * $slope * $elapsed}]
        } else {
            set value [expr {$final - $sign * $knee * exp(-($elapsed - $ramp) / $tau)}]
        }
        lappend time [expr {$t * 1e-9}]
        lappend outp [expr {0.9 + $value / 2.0}]
        lappend outn [expr {0.9 - $value / 2.0}]
    }
    write_raw $path {time v(outp) v(outn)} [list $time $outp $outn]
    return $path
}

# polynomial fit
test fit-exact {a cubic through seven points comes back exactly} -body {
    set xs {-0.4 -0.3 -0.1 0 0.15 0.3 0.4}
    set ys [lmap x $xs {expr {2e-4 - 6.6e-4 * $x + 3e-5 * $x * $x - 5e-4 * $x * $x * $x}}]
    nearly [fit::polynomial $xs $ys 3] {2e-4 -6.6e-4 3e-5 -5e-4} 1e-12
} -result 1

test fit-order-swapped {the fit does not depend on the order of the points} -body {
    set xs {0.4 -0.2 0.1 -0.4 0.3}
    set ys {1.0 0.7 0.2 -0.9 0.5}
    set forward [fit::polynomial $xs $ys 2]
    set backward [fit::polynomial [lreverse $xs] [lreverse $ys] 2]
    nearly $forward $backward 1e-12
} -result 1

test fit-line {a least-squares line through scattered points} -body {
    nearly [fit::polynomial {0 1 2 3} {0.1 0.9 2.1 2.9} 1] {0.06 0.96} 1e-12
} -result 1

test fit-evaluate {the fitted polynomial is evaluated in powers of x} -body {
    fit::evaluate {1.0 -2.0 0.5} 2.0
} -result -1.0

test fit-too-few {a polynomial needs more points than coefficients} -body {
    fit::polynomial {0 1 2} {1 2 3} 3
} -returnCodes error -result {fit: 3 points cannot fix a polynomial of order 3}

test fit-garbled {a value that is not a number fails} -body {
    fit::polynomial {0 1 2 x} {1 2 3 4} 1
} -returnCodes error -result {fit: 'x' is not a number}

test fit-unequal {x and y lists of unequal length fail} -body {
    fit::polynomial {0 1 2} {1 2} 1
} -returnCodes error -result {fit: 3 x values against 2 y values}

# hold settling
test hold-settling-linear {an exponential hold of 6 ns reads 6 ns, and its slope 1 ns in} -body {
    set path [hold_raw [file join [temporaryDirectory] linear.raw] 0.4 1.0 6.0]
    set result [hold::settling [raw::read $path] 10e-9 60e-9]
    list [near [dict get $result tau_ns] 6.0 0.05] [near [dict get $result slew_v_per_ns] [expr {0.4 / 6.0 * exp(-1.0 / 6.0)}] 0.001]
} -result {1 1}

test hold-settling-slew {a slewed hold of 0.02 V/ns and 4 ns reads both, negative too} -body {
    set path [hold_raw [file join [temporaryDirectory] slew.raw] -0.4 0.02 4.0]
    set result [hold::settling [raw::read $path] 10e-9 60e-9]
    list [near [dict get $result tau_ns] 4.0 0.05] [near [dict get $result slew_v_per_ns] 0.02 0.0005]
} -result {1 1}

test hold-settling-flat {a hold with no step fails} -body {
    set path [hold_raw [file join [temporaryDirectory] flat.raw] 0.0 1.0 6.0]
    hold::settling [raw::read $path] 10e-9 60e-9
} -returnCodes error -match glob -result {hold: a step of * V is too small to settle}

# common-mode decay
test hold-common-mode {an error of 0.2 V falling by 0.6 a cycle onto -10 mV} -body {
    set errors {}
    for {set k 0} {$k < 20} {incr k} {
        lappend errors [expr {-0.010 + 0.2 * pow(0.6, $k)}]
    }
    set result [hold::common_mode $errors]
    list [near [dict get $result ratio] 0.6 1e-3] [near [dict get $result first] 0.2 2e-3] [near [dict get $result offset] -0.010 1e-5]
} -result {1 1 1}

test hold-common-mode-negative {a negative error falling by 0.3 a cycle} -body {
    set errors {}
    for {set k 0} {$k < 12} {incr k} {
        lappend errors [expr {0.005 - 0.5 * pow(0.3, $k)}]
    }
    set result [hold::common_mode $errors]
    list [near [dict get $result ratio] 0.3 1e-3] [near [dict get $result first] -0.5 5e-3]
} -result {1 1}

test hold-common-mode-settled {a common mode already steady cannot be fitted} -body {
    hold::common_mode [lrepeat 10 -0.01]
} -returnCodes error -result {hold: the common mode settles within 0 reads, too few to fit}

test hold-common-mode-short {a record of seven reads fails} -body {
    hold::common_mode {0.2 0.1 0.05 0.02 0.01 0.005 0.002}
} -returnCodes error -result {hold: 7 common-mode reads, 8 needed}

# delays between edges
test hold-delay {each start pairs with the first stop after it} -body {
    near [hold::delay {10 110 210} {11.5 111.7 211.6 300}] 1.6 1e-9
} -result 1

test hold-delay-none {no stop after any start fails} -body {
    hold::delay {10 20} {5}
} -returnCodes error -result {hold: no edge follows any of the 2 start edges}

cleanupTests
