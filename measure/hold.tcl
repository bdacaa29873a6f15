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
# 1% of the step, since closer to the read the distance from a hold that is
# not fully settled falls faster than the exponential; the slope skips the first nanosecond, where the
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
        if {$distance < 0.3 && $distance > 0.01} {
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
# ratio is fitted to the differences between successive reads, which do not
# depend on the offset, from the first read after which they keep their sign
# and exceed 0.2 mV for three steps or more. A common mode that never steps
# that far is taken as settled, with a ratio of zero.
proc hold::common_mode {values} {
    if {[llength $values] < 8} {
        error "hold: [llength $values] common-mode reads, 8 needed"
    }
    set steps [lmap value [lrange $values 0 end-1] next [lrange $values 1 end] {expr {$value - $next}}]

    # find the start of the geometric decay
    set xs {}
    set ys {}
    for {set start 0} {$start < [llength $steps]} {incr start} {
        set xs {}
        set ys {}
        set sign [expr {[lindex $steps $start] < 0 ? -1.0 : 1.0}]
        foreach step [lrange $steps $start end] {
            if {$step * $sign < 2e-4} break
            lappend ys [expr {log($step * $sign)}]
            lappend xs [llength $xs]
        }
        if {[llength $xs] >= 3} break
    }

    # fit its ratio, or take the common mode as settled
    set ratio 0.0
    if {[llength $xs] >= 3} {
        lassign [fit::polynomial $xs $ys 1] intercept rate
        set ratio [expr {exp($rate)}]
        if {$ratio >= 1.0} {
            error "hold: the common-mode error grows by [format %.3f $ratio] a cycle"
        }
    } else {
        set xs {}
    }

    # Take the offset from the last four reads and the first read, less what
    # is left of the decay in them, so that the first read is matched exactly
    # where the early steps are not yet geometric.
    set share 0.0
    set last 0.0
    set index [expr {[llength $values] - 4}]
    foreach value [lrange $values end-3 end] {
        set share [expr {$share + pow($ratio, $index) / 4.0}]
        set last [expr {$last + $value / 4.0}]
        incr index
    }
    set offset [expr {($last - [lindex $values 0] * $share) / (1.0 - $share)}]
    set first [expr {[lindex $values 0] - $offset}]
    return [dict create offset $offset ratio $ratio first $first points [llength $xs]]
}

# Sampled cycles after release: each fall of phi1e paired with the read
# instant, before seconds ahead of the clock rise that ends its hold. The
# phi1e waveform is given by name, as it is probed inside the circuit.
proc hold::cycles {plot phi1e vdd release before} {
    set falls [edges $plot $phi1e [expr {$vdd / 2.0}] fall $release]
    set rises [edges $plot v(clk) [expr {$vdd / 2.0}] rise $release]
    set result {}
    foreach fall $falls {
        foreach rise $rises {
            if {$rise > $fall} {
                lappend result [list $fall [expr {$rise - $before}]]
                break
            }
        }
    }
    if {[llength $result] == 0} {
        error "hold: no sampled cycle after $release"
    }
    return $result
}

# Held differential input at each sampling instant, and the differential
# output at the read that ends the same hold.
proc hold::levels {plot cycles} {
    set time [raw::vector $plot time]
    set falls [lmap cycle $cycles {lindex $cycle 0}]
    set reads [lmap cycle $cycles {lindex $cycle 1}]
    set inputs [lmap p [sample::at $time [raw::vector $plot v(inp)] $falls] \
                     n [sample::at $time [raw::vector $plot v(inn)] $falls] {expr {$p - $n}}]
    set outputs [lindex [outputs $plot $reads 0.0] 0]
    return [list $inputs $outputs]
}

# Model parameters of one range from a hold-step run: the clock delays from
# the fall of clk to that of phi1e and the rise of phi2, the end-of-hold error
# against held level as a polynomial of the given order, the settling of the
# largest step from the rise of phi2 to its read, and the common mode's decay
# from the first sampled cycle on. Cycles held near zero input are left out
# of the fit, since the common mode is still settling in them.
proc hold::parameters {plot phi1e phi2 vdd release before vcm order} {
    set cycles [cycles $plot $phi1e $vdd $release $before]
    set falls [lmap cycle $cycles {lindex $cycle 0}]
    set reads [lmap cycle $cycles {lindex $cycle 1}]
    set clock_falls [edges $plot v(clk) [expr {$vdd / 2.0}] fall $release]
    set phi2_rises [edges $plot $phi2 [expr {$vdd / 2.0}] rise $release]
    set sample_delay [delay $clock_falls $falls]
    set hold_delay [delay $clock_falls $phi2_rises]

    # fit the error of the stepped levels
    lassign [levels $plot $cycles] inputs outputs
    set xs {}
    set errors {}
    set largest 0
    set index -1
    foreach input $inputs output $outputs {
        incr index
        if {abs($input) < 0.01} continue
        lappend xs $input
        lappend errors [expr {$output - $input}]
        if {abs($input) > abs([lindex $inputs $largest])} {
            set largest $index
        }
    }
    if {[llength $xs] <= $order + 2} {
        error "hold: [llength $xs] stepped levels, too few for a fit of order $order"
    }
    set coefficients [fit::polynomial $xs $errors $order]
    set worst 0.0
    foreach x $xs error $errors {
        set worst [expr {max($worst, abs($error - [fit::evaluate $coefficients $x]))}]
    }

    # time the largest step from the rise of phi2 in its hold
    set read [lindex $reads $largest]
    set start ""
    foreach rise $phi2_rises {
        if {$rise > [lindex $falls $largest] && $rise < $read} {
            set start $rise
            break
        }
    }
    if {$start eq ""} {
        error "hold: no rise of phi2 in the hold of the largest step"
    }
    set settling [settling $plot $start $read]

    lassign [outputs $plot $reads $vcm] differential common
    set common_mode [common_mode $common]

    set result [dict create \
        sample_delay_ns [expr {$sample_delay * 1e9}] \
        hold_delay_ns [expr {$hold_delay * 1e9}] \
        hold_read_ns [expr {($read - $start) * 1e9}] \
        tau_ns [dict get $settling tau_ns] \
        slew_v_per_ns [dict get $settling slew_v_per_ns] \
        hold_error_order $order]
    set power 0
    foreach coefficient $coefficients {
        dict set result hold_error_c$power $coefficient
        incr power
    }
    dict set result cm_offset_v [dict get $common_mode offset]
    dict set result cm_first_v [dict get $common_mode first]
    dict set result cm_ratio [dict get $common_mode ratio]
    dict set result levels [llength $xs]
    dict set result residual_v $worst
    return $result
}
