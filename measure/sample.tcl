# Sampling a waveform at given instants

namespace eval sample {}

# Values of a waveform at each time in instants, by linear interpolation.
# times must rise; an instant outside the record is an error.
proc sample::at {times values instants} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "sample: times and values differ in length or hold under two points"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$instants ne [lsort -real $instants]} {
        error "sample: instants must be given in rising order"
    }
    set result {}
    set index 0
    foreach instant $instants {
        if {$instant < $first || $instant > $last} {
            error "sample: instant $instant outside the record ($first to $last)"
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Times at which values cross level going up (edge rise) or down (edge fall).
proc sample::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "sample: edge must be rise or fall, not $edge"
    }
    set result {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set v0 [expr {[lindex $values [expr {$index - 1}]] - $level}]
        set v1 [expr {[lindex $values $index] - $level}]
        set up [expr {$v0 < 0 && $v1 >= 0}]
        set down [expr {$v0 > 0 && $v1 <= 0}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            lappend result [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    return $result
}
