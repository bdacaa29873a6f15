#!/usr/bin/env tclsh
# Held-output spectrum and power from a bench's raw file

set here [file dirname [file normalize [info script]]]
foreach part {raw sample spectrum} {
    source [file join $here $part.tcl]
}

# Parse options: raw file, record length, cycles skipped, sampling offset.
proc usage {} {
    puts stderr "usage: held.tcl RAW \[--skip N\] \[--count N\] \[--before SECONDS\] \[--vdd VOLTS\] \[--release SECONDS\] \[--vcm VOLTS\]"
    exit 2
}
if {[llength $argv] < 1} usage
set options [dict create --skip 8 --count 64 --before 1e-9 --vdd "" --release 0 --vcm 0.9]
set path [lindex $argv 0]
foreach {key value} [lrange $argv 1 end] {
    if {![dict exists $options $key] || $value eq ""} usage
    dict set options $key $value
}
if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
    set path [file join $env(SIGNOFF_DIR) $path]
}
set vdd [dict get $options --vdd]
if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
    set vdd $env(SIGNOFF_VDD)
}
if {![string is double -strict $vdd]} {
    puts stderr "held: no supply voltage (--vdd or SIGNOFF_VDD)"
    exit 1
}

if {[catch {
    puts "reading $path"
    set plot [raw::read $path]
    set time [raw::vector $plot time]
    set clock [raw::vector $plot v(clk)]
    set outp [raw::vector $plot v(outp)]
    set outn [raw::vector $plot v(outn)]
    set supply [raw::vector $plot i(vdd)]

    # read each sample just before the clock rises, which ends hold
    set edges {}
    foreach edge [sample::crossings $time $clock [expr {$vdd / 2.0}] rise] {
        if {$edge > [dict get $options --release]} {
            lappend edges $edge
        }
    }
    set skip [dict get $options --skip]
    set count [dict get $options --count]
    if {[llength $edges] < $skip + $count} {
        error "only [llength $edges] clock rises after the release, $skip + $count needed"
    }
    set before [dict get $options --before]
    set instants {}
    foreach edge [lrange $edges $skip [expr {$skip + $count - 1}]] {
        lappend instants [expr {$edge - $before}]
    }
    set held {}
    foreach p [sample::at $time $outp $instants] n [sample::at $time $outn $instants] {
        lappend held [expr {$p - $n}]
    }
    set result [spectrum::analyse $held]
    set cm [expr {([lindex [sample::at $time $outp [lrange $instants 0 0]] 0] + \
                   [lindex [sample::at $time $outn [lrange $instants 0 0]] 0]) / 2.0}]

    # average supply current over the record, by the trapezoid rule
    set start [expr {[lindex $instants 0] - ([lindex $instants 1] - [lindex $instants 0])}]
    set stop [lindex $instants end]
    set charge 0.0
    set previousTime ""
    foreach t $time i $supply {
        if {$t >= $start && $t <= $stop} {
            if {$previousTime ne ""} {
                set charge [expr {$charge + 0.5 * ($i + $previousCurrent) * ($t - $previousTime)}]
            }
            set previousTime $t
            set previousCurrent $i
        }
    }
    set power [expr {-$charge / ($stop - $start) * $vdd * 1e3}]
} message]} {
    puts stderr "held: $message"
    exit 1
}

puts "tone bin [dict get $result bin], amplitude [format %.4f [dict get $result tone]] V, largest spur in bin [dict get $result spur_bin]"
puts "sfdr_db = [format %.3f [dict get $result sfdr_db]]"
puts "sndr_db = [format %.3f [dict get $result sndr_db]]"
puts "tone_v = [format %.5f [dict get $result tone]]"
puts "cm_error_mv = [format %.3f [expr {($cm - [dict get $options --vcm]) * 1e3}]]"
puts "power_mw = [format %.5f $power]"
