#!/usr/bin/env tclsh
# Hold noise by device group

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]

# Groups in order, each with the instance paths that it takes. The sampler is
# matched as a whole because extraction renumbers its devices; in hold only
# its flip-around switches and their bootstraps conduct.
set groups {
    input_pair_uv  {*.xota.xmin[pn].*}
    sinks_uv       {*.xota.xmsink*}
    sources_uv     {*.xota.xmtop[pn].* *.xota.xmtail.*}
    cascodes_uv    {*.xota.xm[pn]cas[pn].*}
    cmfb_uv        {*.xota.xmfly* *.xota.xcsense* *.xota.xcfly*}
    flip_around_uv {*.xsampler.*}
}
set rest rest_uv
set tolerance 0.01

proc usage {} {
    puts stderr "usage: noise.tcl RAW"
    exit 2
}

# Integrated output noise of each source in the plot, keyed by name without
# the onoise_total prefix; the total itself under the empty key.
proc totals {plot} {
    set result {}
    foreach column [dict get $plot names] {
        set name $column
        regexp {^v\((.*)\)$} $column -> name
        if {$name eq "onoise_total"} {
            dict set result "" [lindex [raw::vector $plot $column] 0]
        } elseif {[regexp {^onoise_total[._](.+)$} $name -> source]} {
            dict set result $source [lindex [raw::vector $plot $column] 0]
        }
    }
    return $result
}

# Keep only the leaves: ngspice lists each device beside its own sources
# (m.x.id, r.x_thermal), and a device's figure already holds theirs.
proc leaves {totals} {
    set parents {}
    foreach name [dict keys $totals] {
        if {[regexp {^(.+)[._][^._]+$} $name -> parent] && [dict exists $totals $parent]} {
            dict set parents $parent 1
        }
    }
    set result {}
    dict for {name value} $totals {
        if {$name ne "" && ![dict exists $parents $name]} {
            dict set result $name $value
        }
    }
    return $result
}

# Add the leaves' noise powers into the groups, the unmatched into the rest.
proc group {leaves groups rest} {
    set power {}
    foreach {name patterns} $groups {
        dict set power $name 0.0
    }
    dict set power $rest 0.0
    dict for {source value} $leaves {
        set into $rest
        foreach {name patterns} $groups {
            foreach pattern $patterns {
                if {[string match -nocase $pattern $source]} {
                    set into $name
                    break
                }
            }
            if {$into ne $rest} break
        }
        dict set power $into [expr {[dict get $power $into] + $value * $value}]
    }
    return $power
}

if {[llength $argv] != 1} usage
set path [lindex $argv 0]
if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
    set path [file join $env(SIGNOFF_DIR) $path]
}

if {[catch {
    puts "reading $path"
    set totals [totals [raw::read $path]]
    if {![dict exists $totals ""]} {
        error "no onoise_total in $path"
    }
    set total [dict get $totals ""]
    set leaves [leaves $totals]
    if {[dict size $leaves] == 0} {
        error "no noise of any device in $path; the noise analysis needs a summary count"
    }
    puts "[dict size $leaves] noise sources"
    set power [group $leaves $groups $rest]

    # check that the groups hold the whole total
    set sum 0.0
    dict for {name value} $power {
        set sum [expr {$sum + $value}]
    }
    if {!($total > 0) || abs(sqrt($sum) - $total) > $tolerance * $total} {
        error [format "the groups add up to %.3f uV against a total of %.3f uV" [expr {sqrt($sum) * 1e6}] [expr {$total * 1e6}]]
    }
} message]} {
    puts stderr "noise: $message"
    exit 1
}

dict for {name value} $power {
    puts [format "%s = %.3f" $name [expr {sqrt($value) * 1e6}]]
}
