#!/usr/bin/env tclsh
# Held-output figures from a bench's raw file

set here [file dirname [file normalize [info script]]]
foreach part {raw sample spectrum settle} {
    source [file join $here $part.tcl]
}

proc usage {} {
    puts stderr "usage: held.tcl sfdr|function|settle|wake RAW \[--skip N\] \[--count N\] \[--before SECONDS\]\
        \[--release SECONDS\] \[--vcm VOLTS\] \[--vdd VOLTS\] \[--read SECONDS\] \[--final SECONDS\] \[--band VOLTS\] \[--spectrum FILE\]\
        \[--up VOLTS\] \[--ready VECTOR\] \[--ready-edge rise|fall\]"
    exit 2
}

# Parse the mode, the raw file and the options.
if {[llength $argv] < 2} usage
lassign $argv mode path
if {$mode ni {sfdr function settle wake}} usage
set options [dict create --skip 8 --count 64 --before 1e-9 --release 0 --vcm 0.9 --vdd "" --read "" --final "" --band 1e-3 --spectrum "" --up 0.1 --ready v(ready) --ready-edge rise]
foreach {key value} [lrange $argv 2 end] {
    if {![dict exists $options $key] || $value eq ""} usage
    dict set options $key $value
}
dict with options {}
if {${--ready-edge} ni {rise fall}} usage
if {[info exists env(SIGNOFF_DIR)]} {
    if {[file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {${--spectrum} ne "" && [file pathtype ${--spectrum}] eq "relative"} {
        set --spectrum [file join $env(SIGNOFF_DIR) ${--spectrum}]
    }
}
set vdd [dict get $options --vdd]
if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
    set vdd $env(SIGNOFF_VDD)
}

# Rising clock edges after the release; each ends a hold phase.
proc rises {plot vdd release} {
    set result {}
    foreach edge [sample::crossings [raw::vector $plot time] [raw::vector $plot v(clk)] [expr {$vdd / 2.0}] rise] {
        if {$edge > $release} {
            lappend result $edge
        }
    }
    return $result
}

# Differential output at each instant.
proc held {plot instants} {
    set time [raw::vector $plot time]
    set result {}
    foreach p [sample::at $time [raw::vector $plot v(outp)] $instants] n [sample::at $time [raw::vector $plot v(outn)] $instants] {
        lappend result [expr {$p - $n}]
    }
    return $result
}

# Output common mode at each instant.
proc common {plot instants} {
    set time [raw::vector $plot time]
    lmap p [sample::at $time [raw::vector $plot v(outp)] $instants] n [sample::at $time [raw::vector $plot v(outn)] $instants] {
        expr {($p + $n) / 2.0}
    }
}

# Output common-mode error against vcm at one instant, in mV.
proc cm_error {plot instant vcm} {
    return [expr {([lindex [common $plot [list $instant]] 0] - $vcm) * 1e3}]
}

# Mean of the second half of a record less the mean of its first half. A
# component in an even bin other than DC cancels in each half of the record, so
# only a trend is left, and the tone near fs/2 adds at most 1/16 of its size.
proc drift {values} {
    set half [expr {[llength $values] / 2}]
    if {$half < 1 || 2 * $half != [llength $values]} {
        error "drift needs an even record of two samples or more, not [llength $values]"
    }
    set first 0.0
    set second 0.0
    foreach value [lrange $values 0 [expr {$half - 1}]] {
        set first [expr {$first + $value}]
    }
    foreach value [lrange $values $half end] {
        set second [expr {$second + $value}]
    }
    return [expr {($second - $first) / $half}]
}

# Mean of a waveform over a window, by the trapezoid rule, with the window's ends interpolated.
proc mean {times values start stop} {
    lassign [sample::at $times $values [list $start $stop]] first last
    set points [list $start $first]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points $t $v
        }
    }
    lappend points $stop $last
    set sum 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# First crossing of a waveform after an instant, rising or falling through mid-supply.
proc first_edge {times values vdd edge after what} {
    foreach crossing [sample::crossings $times $values [expr {$vdd / 2.0}] $edge] {
        if {$crossing > $after} {
            return $crossing
        }
    }
    error "no $edge of $what after the release"
}

proc need {edges count what} {
    if {[llength $edges] < $count} {
        error "only [llength $edges] $what after the release, $count needed"
    }
}

if {[catch {
    if {![string is double -strict $vdd]} {
        error "no supply voltage (--vdd or SIGNOFF_VDD)"
    }
    puts "reading $path"
    set plot [raw::read $path]
    set edges [rises $plot $vdd ${--release}]
    set figures {}

    switch $mode {
        sfdr {
            # sample just before each rise, after the settling cycles
            need $edges [expr {${--skip} + ${--count}}] "clock rises"
            set instants [lmap edge [lrange $edges ${--skip} [expr {${--skip} + ${--count} - 1}]] {expr {$edge - ${--before}}}]
            set samples [held $plot $instants]
            set result [spectrum::analyse $samples]
            if {${--spectrum} ne ""} {
                spectrum::write ${--spectrum} $samples [dict get $result tone]
            }
            puts "tone bin [dict get $result bin], [format %.4f [dict get $result tone]] V; largest spur in bin [dict get $result spur_bin]"
            set moved [drift [common $plot $instants]]
            set period [expr {[lindex $instants 1] - [lindex $instants 0]}]
            set current [mean [raw::vector $plot time] [raw::vector $plot i(vdd)] [expr {[lindex $instants 0] - $period}] [lindex $instants end]]
            lappend figures sfdr_db [format %.3f [dict get $result sfdr_db]] \
                sndr_db [format %.3f [dict get $result sndr_db]] \
                hd2_db [format %.3f [dict get $result hd2_db]] \
                hd3_db [format %.3f [dict get $result hd3_db]] \
                tone_v [format %.5f [dict get $result tone]] \
                cm_error_mv [format %.3f [cm_error $plot [lindex $instants 0] ${--vcm}]] \
                cm_drift_mv [format %.4f [expr {abs($moved) * 1e3}]] \
                signed_cm_drift_mv [format %.4f [expr {$moved * 1e3}]] \
                power_mw [format %.5f [expr {-$current * $vdd * 1e3}]]
        }
        function {
            # pair the input at each fall of phi1e with the output at the end of that hold
            set time [raw::vector $plot time]
            set falls [sample::crossings $time [raw::vector $plot v(xdut.phi1e)] [expr {$vdd / 2.0}] fall]
            set pairs {}
            foreach fall $falls {
                if {$fall <= ${--release}} continue
                foreach edge $edges {
                    if {$edge > $fall} {
                        lappend pairs $fall [expr {$edge - ${--before}}]
                        break
                    }
                }
            }
            need $pairs [expr {2 * (${--skip} + ${--count})}] "samples"
            set pairs [lrange $pairs [expr {2 * ${--skip}}] [expr {2 * (${--skip} + ${--count}) - 1}]]
            set sampled [lmap {fall read} $pairs {set fall}]
            set reads [lmap {fall read} $pairs {set read}]
            set inputs [lmap p [sample::at $time [raw::vector $plot v(inp)] $sampled] \
                             n [sample::at $time [raw::vector $plot v(inn)] $sampled] {expr {$p - $n}}]
            set worst 0.0
            foreach input $inputs output [held $plot $reads] {
                set difference [expr {$output - $input}]
                if {abs($difference) > abs($worst)} {
                    set worst $difference
                }
            }
            lappend figures error_mv [format %.4f [expr {abs($worst) * 1e3}]] \
                signed_error_mv [format %.4f [expr {$worst * 1e3}]] \
                cm_error_mv [format %.3f [cm_error $plot [lindex $pairs 1] ${--vcm}]]
        }
        settle {
            # differential output at the nominal end of hold against the end of the stretched hold
            if {${--read} eq "" || ${--final} eq ""} {
                error "settle needs --read and --final"
            }
            set time [raw::vector $plot time]
            set outp [raw::vector $plot v(outp)]
            set outn [raw::vector $plot v(outn)]
            set difference [lmap p $outp n $outn {expr {$p - $n}}]
            set residual [settle::residual $time $difference ${--read} ${--final}]
            lappend figures error_mv [format %.4f [expr {abs($residual) * 1e3}]] \
                signed_error_mv [format %.4f [expr {$residual * 1e3}]] \
                final_v [format %.5f [lindex [sample::at $time $difference [list ${--final}]] 0]]
        }
        wake {
            # first sample after which every sample stays within the band of the value at --final
            if {${--final} eq ""} {
                error "wake needs --final, the instant of the steady value"
            }
            set instants [lmap edge $edges {expr {$edge - ${--before}}}]
            set instants [lmap instant $instants {if {$instant <= ${--final}} {set instant} else continue}]
            need $instants 2 "samples"
            set steady [lindex [held $plot [list ${--final}]] 0]
            set values [held $plot $instants]
            set first ""
            for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
                if {abs([lindex $values $index] - $steady) > ${--band}} break
                set first [lindex $instants $index]
            }
            if {$first eq ""} {
                error "no sample within [expr {${--band} * 1e3}] mV of the steady value"
            }
            lappend figures time_ns [format %.2f [expr {($first - ${--release}) * 1e9}]] \
                steady_v [format %.5f $steady]

            # outputs and vcm pin through precharge, once the outputs are up from vss
            set time [raw::vector $plot time]
            set outp [raw::vector $plot v(outp)]
            set outn [raw::vector $plot v(outn)]
            set pin [raw::vector $plot v(vcm)]
            set stop [first_edge $time [raw::vector $plot v(precharge)] $vdd fall ${--release} "precharge"]
            set up ""
            set excursion 0.0
            set pin_excursion 0.0
            foreach t $time p $outp n $outn v $pin {
                if {$t <= ${--release}} continue
                if {$t > $stop} break
                set pin_excursion [expr {max($pin_excursion, abs($v - ${--vcm}))}]
                set worst [expr {max(abs($p - ${--vcm}), abs($n - ${--vcm}))}]
                if {$up eq ""} {
                    if {$worst > ${--up}} continue
                    set up $t
                }
                set excursion [expr {max($excursion, $worst)}]
            }
            if {$up eq ""} {
                error "the outputs never came within [expr {${--up} * 1e3}] mV of vcm during precharge"
            }

            # common mode at the first sample after ready, against the steady one
            set ready [first_edge $time [raw::vector $plot ${--ready}] $vdd ${--ready-edge} ${--release} ${--ready}]
            set after [lmap instant $instants {if {$instant > $ready} {set instant} else continue}]
            need $after 1 "samples after ready"
            set moved [expr {([lindex [common $plot [lrange $after 0 0]] 0] - [lindex [common $plot [list ${--final}]] 0]) * 1e3}]
            lappend figures up_ns [format %.2f [expr {($up - ${--release}) * 1e9}]] \
                precharge_excursion_mv [format %.2f [expr {$excursion * 1e3}]] \
                vcm_excursion_mv [format %.2f [expr {$pin_excursion * 1e3}]] \
                ready_cm_error_mv [format %.3f [expr {abs($moved)}]] \
                signed_ready_cm_error_mv [format %.3f $moved]
        }
    }
} message]} {
    puts stderr "held: $message"
    exit 1
}

foreach {name value} $figures {
    puts "$name = $value"
}
