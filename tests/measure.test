# Measurement tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {raw sample spectrum settle} {
    source [file join $root measure $part.tcl]
}
set cases [file join $root tests cases]
source [file join $root tests helpers.tcl]
source [file join $cases bad_raw.tcl]

# Make a record of a sine in bin, with extra tones given as {bin dBc ...}.
proc tone {count bin amplitude {extras {}}} {
    set pi [expr {acos(-1)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$amplitude * sin(2 * $pi * $bin * $index / $count + 0.3)}]
        foreach {other dbc} $extras {
            set value [expr {$value + $amplitude * pow(10, $dbc / 20.0) * cos(2 * $pi * $other * $index / $count)}]
        }
        lappend result $value
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# raw file reader
test raw-binary {a binary raw file reads back exactly} -body {
    set path [makeFile {} written.raw]
    write_raw $path {time v(a)} {{0 1e-9 2e-9} {0.25 -0.5 0.75}}
    raw::vector [raw::read $path] V(A)
} -result {0.25 -0.5 0.75}

test raw-ngspice {an ngspice RC step reads 1 - 1/e at one time constant} -body {
    set folder [makeDirectory ngspice]
    set path [file join $folder rc.raw]
    exec ngspice -b -D rawfile=$path [file join $cases rc_step.sp] >& [file join $folder rc.log]
    set plot [raw::read $path]
    set value [sample::at [raw::vector $plot time] [raw::vector $plot v(out)] {1e-6}]
    near $value [expr {1 - exp(-1)}] 2e-3
} -result 1

test raw-truncated {a truncated raw file fails} -body {
    set path [file join [makeDirectory damaged] cut.raw]
    write_truncated $path
    raw::read $path
} -returnCodes error -match glob -result {*: truncated, 960 of 1600 data bytes}

test raw-garbled {a garbled header fails} -body {
    set path [file join [makeDirectory damaged] bad.raw]
    write_garbled $path
    raw::read $path
} -returnCodes error -match glob -result {*no variable or point count*}

test raw-missing-file {a missing raw file fails} -body {
    raw::read [file join $cases absent.raw]
} -returnCodes error -match glob -result {*missing or unreadable*}

test raw-missing-vector {a vector not in the file fails} -body {
    set path [makeFile {} written.raw]
    write_raw $path {time v(a)} {{0 1e-9} {0 1}}
    raw::vector [raw::read $path] v(b)
} -returnCodes error -match glob -result {*no vector v(b)*}

# sampling
test sample-interpolates {a ramp sampled between points} -body {
    sample::at {0 1 2 3} {0 10 20 40} {0.5 2.25}
} -result {5.0 25.0}

test sample-outside {an instant outside the record fails} -body {
    sample::at {0 1 2} {0 1 2} {2.5}
} -returnCodes error -match glob -result {*outside the record*}

test sample-rise {rising crossings of a sine are its upward zeros} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend times [expr {$index / 100.0}]
        lappend values [expr {sin(2 * acos(-1) * ($index / 100.0 - 0.25))}]
    }
    set rises [sample::crossings $times $values 0 rise]
    set falls [sample::crossings $times $values 0 fall]
    list [lmap t $rises {format %.3f $t}] [lmap t $falls {format %.3f $t}]
} -result {{0.250 1.250 2.250 3.250} {0.750 1.750 2.750 3.750}}

test sample-bad-edge {an edge other than rise or fall fails} -body {
    sample::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# spectrum
test spectrum-tone-level {a 0.4 V tone in bin 31 of 64 reads 0.4 V} -body {
    set result [spectrum::analyse [tone 64 31 0.4]]
    list [dict get $result bin] [near [dict get $result tone] 0.4 1e-9]
} -result {31 1}

test spectrum-sfdr {an HD3 spur at -70 dBc gives 70 dB} -body {
    set result [spectrum::analyse [tone 64 31 0.4 {29 -70}]]
    list [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result {70.000 29}

test spectrum-worst-first {the larger spur wins when it comes first} -body {
    set result [spectrum::analyse [tone 64 31 0.4 {2 -65 29 -70}]]
    list [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result {65.000 2}

test spectrum-worst-last {the larger spur wins when it comes last} -body {
    set result [spectrum::analyse [tone 64 31 0.4 {2 -70 29 -65}]]
    list [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result {65.000 29}

test spectrum-sndr {two spurs at -70 and -76 dBc give their power sum} -body {
    set result [spectrum::analyse [tone 64 31 0.4 {29 -70 2 -76}]]
    set expected [expr {-10 * log10(pow(10, -7.0) + pow(10, -7.6))}]
    near [dict get $result sndr_db] $expected 1e-6
} -result 1

test spectrum-harmonics-folded {at 31/64 fs, HD2 folds to bin 2 and HD3 to bin 29} -body {
    set result [spectrum::analyse [tone 64 31 0.4 {2 -75 29 -82}]]
    list [dict get $result hd2_bin] [format %.3f [dict get $result hd2_db]] \
         [dict get $result hd3_bin] [format %.3f [dict get $result hd3_db]]
} -result {2 -75.000 29 -82.000}

test spectrum-harmonics-swapped {the levels follow their bins when HD3 is the larger} -body {
    set result [spectrum::analyse [tone 64 31 0.4 {2 -82 29 -75}]]
    list [format %.3f [dict get $result hd2_db]] [format %.3f [dict get $result hd3_db]]
} -result {-82.000 -75.000}

test spectrum-harmonics-unfolded {a tone in bin 5 of 64 has HD2 in bin 10 and HD3 in bin 15} -body {
    set result [spectrum::analyse [tone 64 5 0.4 {10 -60 15 -66 29 -90}]]
    list [dict get $result hd2_bin] [format %.3f [dict get $result hd2_db]] \
         [dict get $result hd3_bin] [format %.3f [dict get $result hd3_db]]
} -result {10 -60.000 15 -66.000}

test spectrum-harmonic-on-tone {HD3 of a tone at fs/4 folds onto the tone, so it is not given} -body {
    set result [spectrum::analyse [tone 64 16 0.4 {29 -70}]]
    list [dict exists $result hd2_db] [dict exists $result hd3_db]
} -result {1 0}

test spectrum-fft-matches-dft {the 4096-point FFT and a direct 48-point DFT read the same tone} -body {
    set long [spectrum::analyse [tone 4096 1901 0.25 {1509 -80}]]
    set short [spectrum::analyse [tone 48 7 0.25 {21 -80}]]
    list [near [dict get $long tone] 0.25 1e-9] [format %.2f [dict get $long sfdr_db]] \
         [near [dict get $short tone] 0.25 1e-9] [format %.2f [dict get $short sfdr_db]]
} -result {1 80.00 1 80.00}

test spectrum-garbled {a sample that is not a number fails} -body {
    spectrum::analyse {0.1 0.2 nonsense 0.4}
} -returnCodes error -match glob -result {*not a number*}

test spectrum-short {a record of three samples fails} -body {
    spectrum::analyse {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*at least 4*}

# settling
test settle-step {a 0.8 V step with 10 ns time constant, read at 100 ns} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        lappend values [expr {0.8 * (1 - exp(-$t / 10e-9))}]
    }
    set error [settle::residual $times $values 100e-9 2000e-9]
    near $error [expr {-0.8 * exp(-10.0)}] 1e-7
} -result 1

test settle-order {a final instant before the read fails} -body {
    settle::residual {0 1 2} {0 1 1} 1.5 0.5
} -returnCodes error -match glob -result {*must come after*}

cleanupTests
