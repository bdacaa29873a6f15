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

test hold-common-mode-settled {a common mode already steady has no decay and its own offset} -body {
    set result [hold::common_mode [lrepeat 10 -0.01]]
    list [dict get $result ratio] [near [dict get $result offset] -0.01 1e-12] [near [dict get $result first] 0.0 1e-12] [dict get $result points]
} -result {0.0 1 1 0}

test hold-common-mode-late-start {a decay that starts after a step the other way is fitted from its start} -body {
    set errors {-0.002 0.003 0.003}
    for {set k 1} {$k < 14} {incr k} {
        lappend errors [expr {0.003 * pow(0.5, $k)}]
    }
    set result [hold::common_mode $errors]
    list [near [dict get $result ratio] 0.5 1e-3] [near [dict get $result offset] 0.0 1e-5] [near [dict get $result first] -0.002 1e-5]
} -result {1 1 1}

test hold-common-mode-growing {a common-mode error that grows fails} -body {
    set errors {}
    for {set k 0} {$k < 10} {incr k} {
        lappend errors [expr {0.001 * pow(1.5, $k)}]
    }
    hold::common_mode $errors
} -returnCodes error -match glob -result {hold: the common-mode error grows by 1.500 a cycle}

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

# sampled cycles and held levels
test hold-cycles {each fall of phi1e pairs with the read 1 ns before the next rise} -body {
    set path [bench_raw [file join [temporaryDirectory] cycles.raw] 4 {0.1 0.2 0.3 0.4}]
    set cycles [hold::cycles [raw::read $path] v(xdut.phi1e) 1.8 150e-9 1e-9]
    list [llength $cycles] [lmap pair [lindex $cycles 0] {format %.2f [expr {$pair * 1e9}]}] \
        [lmap pair [lindex $cycles end] {format %.2f [expr {$pair * 1e9}]}]
} -result {3 {157.50 208.50} {357.50 408.50}}

test hold-cycles-none {a release after the last fall fails} -body {
    set path [bench_raw [file join [temporaryDirectory] late.raw] 2 {0.1 0.2}]
    hold::cycles [raw::read $path] v(xdut.phi1e) 1.8 300e-9 1e-9
} -returnCodes error -result {hold: no sampled cycle after 300e-9}

test hold-levels {inputs at the sampling instant pair with the outputs that hold them, in both orders} -body {
    set path [bench_raw [file join [temporaryDirectory] levels.raw] 4 {0.099 -0.1985 0.2977 -0.3968} {0.1 -0.2 0.3 -0.4} -1e-3 {0.15 0.25 0.35 0.45}]
    set plot [raw::read $path]
    lassign [hold::levels $plot [hold::cycles $plot v(xdut.phi1e) 1.8 0 1e-9]] inputs outputs
    list [lmap value $inputs {format %.4f $value}] [lmap value $outputs {format %.4f $value}]
} -result {{0.1000 -0.2000 0.3000 -0.4000} {0.0990 -0.1985 0.2977 -0.3968}}

test hold-levels-reversed {the same levels in the opposite order come back in that order} -body {
    set path [bench_raw [file join [temporaryDirectory] reversed.raw] 4 {-0.3968 0.2977 -0.1985 0.099} {-0.4 0.3 -0.2 0.1}]
    set plot [raw::read $path]
    lassign [hold::levels $plot [hold::cycles $plot v(xdut.phi1e) 1.8 0 1e-9]] inputs outputs
    list [lmap value $inputs {format %.4f $value}] [lmap value $outputs {format %.4f $value}]
} -result {{-0.4000 0.3000 -0.2000 0.1000} {-0.3968 0.2977 -0.1985 0.0990}}

test hold-levels-no-input {a record without the inputs fails} -body {
    set path [file join [temporaryDirectory] bare.raw]
    write_raw $path {time v(clk) v(xdut.phi1e) v(outp) v(outn)} {{0 1e-9 2e-9} {0 0 0} {0 0 0} {0.9 0.9 0.9} {0.9 0.9 0.9}}
    hold::levels [raw::read $path] {{0.5e-9 1.5e-9}}
} -returnCodes error -match glob -result {*v(inp)*}

# spectrum records
test spectrum-load {a record reads back one sample a line} -body {
    set path [file join [temporaryDirectory] record.txt]
    set channel [open $path w]
    puts $channel "1.5e-3\n-2.0e-1\n 0.25 "
    close $channel
    spectrum::load $path
} -result {1.5e-3 -2.0e-1 0.25}

test spectrum-load-garbled {a line that is not a number fails} -body {
    set path [file join [temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "0.1\nx\n0.2"
    close $channel
    spectrum::load $path
} -returnCodes error -match glob -result {spectrum: line 2 of * is not a number: 'x'}

test spectrum-load-missing {a missing record fails} -body {
    spectrum::load [file join [temporaryDirectory] nowhere.txt]
} -returnCodes error -match glob -result {spectrum: record * is missing or unreadable}

# real-number model, simulated with Icarus on parameter files written here
proc model_parameters {path overrides} {
    set parameters [dict create temperature_c 27 vcm_v 0.9 source_ohm 100 c_sample_f 1e-12 switch_levels 2 \
        switch_level_v_1 0.7 ron_p_ohm_1 60 ron_n_ohm_1 60 switch_level_v_2 1.1 ron_p_ohm_2 60 ron_n_ohm_2 60]
    foreach prefix {high low} {
        foreach {name value} {bias_start_ns 100 sample_delay_ns 0.6 hold_delay_ns 2.1 c_parasitic_f 0
                              tau_ns 4 slew_v_per_ns 0.04 hold_error_order 3 hold_error_c0 0 hold_error_c1 0
                              hold_error_c2 0 hold_error_c3 0 ota_noise_uv 0 cm_offset_v -0.01 cm_first_v 0.1 cm_ratio 0.6} {
            dict set parameters ${prefix}_$name $value
        }
    }
    dict set parameters high_hold_read_ns 46.9
    dict set parameters low_hold_read_ns 196.9
    set channel [open $path w]
    puts $channel "# test parameters"
    dict for {name value} [dict merge $parameters $overrides] {
        puts $channel "$name $value"
    }
    close $channel
    return $path
}

proc model_binary {} {
    global root
    set binary [file join [temporaryDirectory] model.vvp]
    if {![file exists $binary]} {
        exec iverilog -g2012 -o $binary [file join $root model dousamp_model.sv] [file join $root model record_tb.sv] 2>@1
    }
    return $binary
}

# Record with the model and return the spectrum's figures.
proc model_record {name overrides samples bin range noise} {
    set params [model_parameters [file join [temporaryDirectory] $name.params] $overrides]
    set record [file join [temporaryDirectory] $name.record]
    exec vvp -n [model_binary] +params=$params +samples=$samples +skip=24 +bin=$bin +range=$range +noise=$noise +seed=1 +out=$record
    spectrum::analyse [spectrum::load $record] $bin
}

test model-compression {a cubic end-of-hold error of -4e-4 gives HD3 at -95.9 dBc and lowers the tone} -body {
    set plain [model_record plain {} 64 31 0 0]
    set compressed [model_record compressed {high_hold_error_c3 -4e-4} 64 31 0 0]
    list [near [dict get $compressed hd3_db] -95.92 0.05] \
        [near [expr {[dict get $compressed tone] - [dict get $plain tone]}] -1.92e-5 0.1e-5] \
        [expr {[dict get $plain sfdr_db] > 120}]
} -result {1 1 1}

test model-range {the 2.5 MS/s range takes the low parameters, range 0 the high ones} -body {
    set overrides {low_hold_error_c3 -4e-4 high_hold_error_c3 0}
    set low [model_record low $overrides 64 31 1 0]
    set high [model_record high $overrides 64 31 0 0]
    list [near [dict get $low hd3_db] -95.92 0.05] [expr {[dict get $high sfdr_db] > 120}]
} -result {1 1}

test model-switch {an input switch that opens up on one side only spoils the SFDR} -body {
    set faulty [model_record faulty {switch_levels 3 switch_level_v_3 1.2 ron_p_ohm_1 140 ron_p_ohm_2 50000 ron_p_ohm_3 80000 ron_n_ohm_3 60} 64 31 0 0]
    set sound [model_record sound {switch_levels 3 switch_level_v_3 1.2 ron_n_ohm_3 60 ron_p_ohm_3 60} 64 31 0 0]
    list [expr {[dict get $faulty sfdr_db] < 40}] [expr {[dict get $sound sfdr_db] > 120}]
} -result {1 1}

test model-noise {sampled and hold noise add as 2kT(C + Cp)/C^2 plus the OTA's share} -body {
    set sampled [model_record sampled {high_c_parasitic_f 0.5e-12} 1024 497 0 1]
    set both [model_record both {high_c_parasitic_f 0.5e-12 high_ota_noise_uv 100} 1024 497 0 1]
    list [near [dict get $sampled sndr_db] 68.09 0.6] [near [dict get $both sndr_db] 65.52 0.6]
} -result {1 1}

test model-missing {a parameter file without a parameter fails} -body {
    set params [model_parameters [file join [temporaryDirectory] missing.params] {}]
    set channel [open $params]
    set text [read $channel]
    close $channel
    set channel [open $params w]
    puts -nonewline $channel [regsub -line {^low_tau_ns .*\n} $text ""]
    close $channel
    exec vvp -n [model_binary] +params=$params +samples=64 +skip=24 +bin=31 +range=0 +noise=0 +out=[file join [temporaryDirectory] missing.record]
} -returnCodes error -match glob -result {*parameter low_tau_ns is missing*}

cleanupTests
