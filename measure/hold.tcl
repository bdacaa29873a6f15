# Hold-phase figures of a whole-circuit record

namespace eval hold {}

# Times after release at which a waveform crosses level on the given edge.
proc hold::edges {plot name level edge release} {
    set result {}
    foreach time [sample::crossings [raw::vector $plot time] [raw::vector $plot $name] $level $edge] {
        if {$time > $release} {
            lappend result $time
        }
    }
    return $result
}

# Mean delay from each edge in starts to the first edge in stops after it.
proc hold::delay {starts stops} {
    set sum 0.0
    set count 0
    foreach start $starts {
        foreach stop $stops {
            if {$stop > $start} {
                set sum [expr {$sum + $stop - $start}]
                incr count
                break
            }
        }
    }
    if {$count == 0} {
        error "hold: no edge follows any of the [llength $starts] start edges"
    }
    return [expr {$sum / $count}]
}

# Differential and common-mode output at each instant, the common mode against vcm.
proc hold::outputs {plot instants vcm} {
    set time [raw::vector $plot time]
    set differential {}
    set common {}
    foreach p [sample::at $time [raw::vector $plot v(outp)] $instants] n [sample::at $time [raw::vector $plot v(outn)] $instants] {
        lappend differential [expr {$p - $n}]
        lappend common [expr {($p + $n) / 2.0 - $vcm}]
    }
    return [list $differential $common]
}

# Time constant and steepest slope of the differential output in one hold
# that starts from reset at start and is read at read. The time constant
# comes from a straight-line fit to the log of the distance from the read
# value, over the part of the hold where that distance lies between 30% and
# 0.3% of the step; the slope skips the first nanosecond, where the
# flip-around switches share charge.
proc hold::settling {plot start read} {
    set time [raw::vector $plot time]
    set differential [lmap p [raw::vector $plot v(outp)] n [raw::vector $plot v(outn)] {expr {$p - $n}}]
    set final [lindex [sample::at $time $differential [list $read]] 0]
    if {abs($final) < 1e-3} {
        error "hold: a step of [format %.3g $final] V is too small to settle"
    }
    set xs {}
    set ys {}
    set slope 0.0
    set previous {}
    foreach t $time value $differential {
        if {$t < $start || $t > $read} continue
        set distance [expr {abs($final - $value) / abs($final)}]
        if {$distance < 0.3 && $distance > 0.003} {
            lappend xs [expr {($t - $start) * 1e9}]
            lappend ys [expr {log($distance)}]
        }
        if {$previous ne "" && $t > $start + 1e-9} {
            lassign $previous t0 v0
            if {$t > $t0} {
                set slope [expr {max($slope, abs($value - $v0) / (($t - $t0) * 1e9))}]
            }
        }
        set previous [list $t $value]
    }
    if {[llength $xs] < 5} {
        error "hold: only [llength $xs] points of the settling tail between $start and $read"
    }
    lassign [fit::polynomial $xs $ys 1] intercept rate
    if {$rate >= 0} {
        error "hold: the output does not settle between $start and $read"
    }
    return [dict create tau_ns [expr {-1.0 / $rate}] slew_v_per_ns $slope]
}

# Common-mode settling over successive reads: the ratio by which the error
# falls each cycle, the error at the first read, and the steady offset. The
# fit takes the differences between successive reads, which do not depend on
# the offset, for as long as they keep their sign and exceed 0.2 mV.
proc hold::common_mode {values} {
    if {[llength $values] < 8} {
        error "hold: [llength $values] common-mode reads, 8 needed"
    }
    set xs {}
    set ys {}
    set sign ""
    foreach value [lrange $values 0 end-1] next [lrange $values 1 end] {
        set step [expr {$value - $next}]
        if {$sign eq ""} {
            set sign [expr {$step < 0 ? -1.0 : 1.0}]
        }
        if {$step * $sign < 2e-4} break
        lappend ys [expr {log($step * $sign)}]
        lappend xs [llength $xs]
    }
    if {[llength $xs] < 3} {
        error "hold: the common mode settles within [llength $xs] reads, too few to fit"
    }
    lassign [fit::polynomial $xs $ys 1] intercept rate
    set ratio [expr {exp($rate)}]
    if {$ratio >= 1.0} {
        error "hold: the common-mode error grows by [format %.3f $ratio] a cycle"
    }
    set first [expr {$sign * exp($intercept) / (1.0 - $ratio)}]

    # take the offset from the last four reads, less what is left of the decay
    set offset 0.0
    set index [expr {[llength $values] - 4}]
    foreach value [lrange $values end-3 end] {
        set offset [expr {$offset + ($value - $first * pow($ratio, $index)) / 4.0}]
        incr index
    }
    return [dict create offset $offset ratio $ratio first $first points [llength $xs]]
}
