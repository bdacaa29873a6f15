# Held-output measurement tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root tests cases bad_raw.tcl]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A held sine in bin 31 of 64 with an HD3 spur, after 8 settling cycles.
proc sine_record {spur} {
    global pi
    set held {}
    for {set k 0} {$k < 80} {incr k} {
        set phase [expr {2 * $pi * 31 * ($k - 8) / 64.0}]
        lappend held [expr {0.4 * sin($phase) + 0.4 * pow(10, $spur / 20.0) * sin(3 * $phase)}]
    }
    return $held
}

test held-sfdr {a held 0.4 V tone with a -70 dBc spur gives 70 dB} -body {
    set path [bench_raw [file join [temporaryDirectory] sfdr.raw] 80 [sine_record -70]]
    set figures [held sfdr $path --release 0 --skip 8 --count 64]
    list [format %.2f [dict get $figures sfdr_db]] [format %.4f [dict get $figures tone_v]]
} -result {70.00 0.4000}

test held-spectrum {the written spectrum has the tone at 0 dBc and the spur at -70 dBc} -body {
    set path [bench_raw [file join [temporaryDirectory] spectrum.raw] 80 [sine_record -70]]
    set table [file join [temporaryDirectory] spectrum.dat]
    held sfdr $path --release 0 --skip 8 --count 64 --spectrum $table
    set channel [open $table]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 32] [lindex $lines 30]
} -result {34 {31 0.000} {29 -70.000}}

test held-power {a 1 mA supply current at 1.8 V is 1.8 mW} -body {
    set path [bench_raw [file join [temporaryDirectory] power.raw] 80 [sine_record -70] {} -1e-3]
    dict get [held sfdr $path --release 0 --skip 8 --count 64] power_mw
} -result 1.80000

# The sine record of sine_record with the common mode of each sample offset
# by common[k], held from the rise that ends cycle k's track, on a 1 ns grid.
proc common_raw {path held common} {
    set time {}
    set clock {}
    set outp {}
    set outn {}
    for {set step 0} {$step <= 100 * [llength $held] + 20} {incr step} {
        set phase [expr {($step - 10) % 100}]
        set cycle [expr {($step - 10) / 100}]
        set index [expr {$phase >= 50 ? $cycle : $cycle - 1}]
        set value 0.0
        set offset 0.0
        if {$step >= 60 && $index >= 0 && $index < [llength $held]} {
            set value [lindex $held $index]
            set offset [lindex $common $index]
        }
        lappend time [expr {$step * 1e-9}]
        lappend clock [expr {$step >= 10 && $phase < 50 ? 1.8 : 0.0}]
        lappend outp [expr {0.9 + $offset + $value / 2.0}]
        lappend outn [expr {0.9 + $offset - $value / 2.0}]
    }
    write_raw $path {time v(clk) v(outp) v(outn) i(vdd)} [list $time $clock $outp $outn [lrepeat [llength $time] -1e-3]]
    return $path
}

# A common mode settling by 10 percent a sample from an offset of sign sign, in volts.
proc settling {sign} {
    set result {}
    for {set k 0} {$k < 80} {incr k} {
        lappend result [expr {$sign * 1e-3 * pow(0.9, $k)}]
    }
    return $result
}

# The drift that the settling common mode leaves over the record, in mV. The
# record read with --skip 8 holds samples 7 to 70, since each is read just
# before the rise that ends the next track.
proc settling_drift {sign} {
    set first 0.0
    set second 0.0
    for {set k 7} {$k < 39} {incr k} {
        set first [expr {$first + $sign * pow(0.9, $k)}]
        set second [expr {$second + $sign * pow(0.9, $k + 32)}]
    }
    format %.4f [expr {($second - $first) / 32}]
}

test held-drift-falling {a common mode settling down from above gives a negative drift} -body {
    set path [common_raw [file join [temporaryDirectory] drift.raw] [sine_record -70] [settling 1]]
    set figures [held sfdr $path --release 0 --skip 8 --count 64]
    list [dict get $figures signed_cm_drift_mv] [dict get $figures cm_drift_mv] [settling_drift 1]
} -result {-0.1394 0.1394 -0.1394}

test held-drift-rising {a common mode settling up from below gives a positive drift of the same size} -body {
    set path [common_raw [file join [temporaryDirectory] drift.raw] [sine_record -70] [settling -1]]
    set figures [held sfdr $path --release 0 --skip 8 --count 64]
    list [dict get $figures signed_cm_drift_mv] [dict get $figures cm_drift_mv] [settling_drift -1]
} -result {0.1394 0.1394 0.1394}

test held-drift-steady-ripple {a steady common mode that moves with a bin-2 tone shows no drift} -body {
    global pi
    set common {}
    for {set k 0} {$k < 80} {incr k} {
        lappend common [expr {2e-3 * cos(2 * $pi * 2 * ($k - 8) / 64.0 + 0.3)}]
    }
    set path [common_raw [file join [temporaryDirectory] drift.raw] [sine_record -70] $common]
    dict get [held sfdr $path --release 0 --skip 8 --count 64] cm_drift_mv
} -result 0.0000

test held-function-worst-early {the larger error wins when it comes first} -body {
    set inputs [lrepeat 30 0.1]
    set held [lrepeat 30 0.1]
    lset held 10 0.097
    lset held 20 0.102
    set path [bench_raw [file join [temporaryDirectory] function.raw] 30 $held $inputs]
    set figures [held function $path --release 0 --skip 8 --count 16]
    list [dict get $figures error_mv] [dict get $figures signed_error_mv]
} -result {3.0000 -3.0000}

test held-function-worst-late {the larger error wins when it comes last} -body {
    set inputs [lrepeat 30 0.1]
    set held [lrepeat 30 0.1]
    lset held 10 0.098
    lset held 20 0.103
    set path [bench_raw [file join [temporaryDirectory] function.raw] 30 $held $inputs]
    set figures [held function $path --release 0 --skip 8 --count 16]
    list [dict get $figures error_mv] [dict get $figures signed_error_mv]
} -result {3.0000 3.0000}

test held-function-input-at-fall {the input is taken where phi1e falls, not where the output is read} -body {
    set inputs [lrepeat 30 0.1]
    set held [lrepeat 30 0.1]
    set moved [lrepeat 30 0.15]
    set path [bench_raw [file join [temporaryDirectory] function.raw] 30 $held $inputs -1e-3 $moved]
    set figures [held function $path --release 0 --skip 8 --count 16]
    dict get $figures error_mv
} -result 0.0000

# A wake record on a 1 ns grid with the clock of bench_raw: the outputs come
# up from vss at 40 ns, precharge falls at 300.5 ns and ready rises at 400.5 ns.
# During precharge outp rises by bump for 10 ns and the vcm pin dips by dip;
# after it the common mode sits offset above vcm until 450 ns. The held value
# held[k] shows from the rise that ends cycle k's track, once precharge is low.
proc wake_raw {path held {bump 0.0} {dip 0.0} {offset 0.0}} {
    set names {time v(clk) v(outp) v(outn) v(vcm) v(precharge) v(ready)}
    set columns [lrepeat [llength $names] {}]
    for {set step 0} {$step <= 100 * [llength $held] + 20} {incr step} {
        set phase [expr {($step - 10) % 100}]
        set cycle [expr {($step - 10) / 100}]
        set index [expr {$phase >= 50 ? $cycle : $cycle - 1}]
        set value 0.0
        if {$step > 300 && $index >= 0 && $index < [llength $held]} {
            set value [lindex $held $index]
        }
        set common [expr {$step < 40 ? 0.0 : 0.9}]
        if {$step > 300 && $step < 450} {
            set common [expr {$common + $offset}]
        }
        set raised [expr {$step >= 150 && $step < 160 ? $bump : 0.0}]
        set pin [expr {$step >= 200 && $step < 205 ? 0.9 - $dip : 0.9}]
        set row [list [expr {$step * 1e-9}] [expr {$step >= 10 && $phase < 50 ? 1.8 : 0.0}] \
            [expr {$common + $raised + $value / 2.0}] [expr {$common - $value / 2.0}] $pin \
            [expr {$step <= 300 ? 1.8 : 0.0}] [expr {$step <= 400 ? 0.0 : 1.8}]]
        set column 0
        foreach item $row {
            lset columns $column end+1 $item
            incr column
        }
    }
    write_raw $path $names $columns
    return $path
}

proc halving {count} {
    set held {}
    for {set k 0} {$k < $count} {incr k} {
        lappend held [expr {0.3 + 0.05 * pow(0.5, $k)}]
    }
    return $held
}

test held-wake {a held value settling by 5 percent a cycle meets 1 mV at a known sample} -body {
    set path [wake_raw [file join [temporaryDirectory] wake.raw] [halving 40]]
    # 0.05 x 0.5^k is under 1 mV from k = 6, read 1 ns before the rise that crosses at 109.5 + 100 k ns
    dict get [held wake $path --release 0 --final 3.909e-6] time_ns
} -result 708.50

test held-wake-precharge {the outputs' and the pin's excursions count once the outputs are up} -body {
    set path [wake_raw [file join [temporaryDirectory] wake.raw] [halving 40] 0.04 0.025]
    set figures [held wake $path --release 0 --final 3.909e-6]
    lmap name {up_ns precharge_excursion_mv vcm_excursion_mv} {dict get $figures $name}
} -result {40.00 40.00 25.00}

test held-wake-ready-high {a common mode 2 mV high at the first sample after ready reads +2 mV} -body {
    set path [wake_raw [file join [temporaryDirectory] wake.raw] [halving 40] 0 0 2e-3]
    set figures [held wake $path --release 0 --final 3.909e-6]
    lmap name {ready_cm_error_mv signed_ready_cm_error_mv} {dict get $figures $name}
} -result {2.000 2.000}

test held-wake-ready-low {a common mode 2 mV low at the first sample after ready reads -2 mV} -body {
    set path [wake_raw [file join [temporaryDirectory] wake.raw] [halving 40] 0 0 -2e-3]
    set figures [held wake $path --release 0 --final 3.909e-6]
    lmap name {ready_cm_error_mv signed_ready_cm_error_mv} {dict get $figures $name}
} -result {2.000 -2.000}

test held-wake-never-up {outputs that stay at vss through precharge fail} -body {
    set path [wake_raw [file join [temporaryDirectory] wake.raw] [halving 40] 0 0 0]
    held wake $path --release 0 --final 3.909e-6 --up 1e-3 --vcm 0.5
} -returnCodes error -match glob -result {*never came within 1.0 mV of vcm*}

test held-settle {an exponential step read early and late gives its residual} -body {
    set time {}
    set outp {}
    set outn {}
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 1e-9}]
        set value [expr {$t < 100e-9 ? 0.0 : 0.8 * (1 - exp(-($t - 100e-9) / 20e-9))}]
        lappend time $t
        lappend outp [expr {0.9 + $value / 2}]
        lappend outn [expr {0.9 - $value / 2}]
    }
    set path [file join [temporaryDirectory] settle.raw]
    write_raw $path {time v(clk) v(outp) v(outn)} [list $time [lrepeat 2001 0.0] $outp $outn]
    set figures [held settle $path --read 200e-9 --final 1900e-9]
    list [near [dict get $figures error_mv] [expr {0.8 * exp(-5.0) * 1e3}] 0.01] [expr {[dict get $figures signed_error_mv] < 0}]
} -result {1 1}

test held-missing-vector {a record without the outputs fails} -body {
    set path [file join [temporaryDirectory] bare.raw]
    set time {}
    set clock {}
    for {set step 0} {$step < 8000} {incr step} {
        lappend time [expr {$step * 1e-9}]
        lappend clock [expr {$step % 100 < 50 ? 1.8 : 0.0}]
    }
    write_raw $path {time v(clk)} [list $time $clock]
    held sfdr $path
} -returnCodes error -match glob -result {*no vector v(outp)*}

test held-truncated {a truncated raw file fails} -body {
    set path [file join [temporaryDirectory] cut.raw]
    write_truncated $path
    held sfdr $path
} -returnCodes error -match glob -result {*: truncated, 960 of 1600 data bytes*}

test held-short-record {a record with too few samples fails} -body {
    set path [bench_raw [file join [temporaryDirectory] short.raw] 20 [sine_record -70]]
    held sfdr $path --release 0 --skip 8 --count 64
} -returnCodes error -match glob -result {*clock rises after the release*}

cleanupTests
