#!/usr/bin/env tclsh
# Largest terminal-pair and junction voltages of every MOSFET in a run

set here [file dirname [file normalize [info script]]]
foreach part {raw netlist} {
    source [file join $here $part.tcl]
}

# Arguments: raw file, top cell, its instance and its connections in the bench, netlist files.
if {[llength $argv] < 5} {
    puts stderr "usage: stress.tcl RAW CELL INSTANCE {CONNECTIONS} NETLIST..."
    exit 2
}
lassign $argv path cell instance connections
set files [lrange $argv 4 end]
if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
    set path [file join $env(SIGNOFF_DIR) $path]
}

if {[catch {
    set devices [netlist::mosfets [netlist::read $files] $cell $instance $connections]
    puts "[llength $devices] MOSFETs under $instance"
    set plot [raw::read $path]
    proc column {plot node} {
        if {$node in {0 gnd}} {
            return {}
        }
        return [raw::vector $plot "v($node)"]
    }

    set worstPair 0.0
    set worstPairWhere ""
    set worstForward -1e9
    set worstForwardWhere ""
    set count [dict get $plot points]
    set zeros [lrepeat $count 0.0]
    foreach device $devices {
        lassign $device name type terminals
        set waves {}
        foreach node $terminals {
            set wave [column $plot $node]
            lappend waves [expr {$wave eq "" ? $zeros : $wave}]
        }
        lassign $waves d g s b
        foreach vd $d vg $g vs $s vb $b {
            set pair [expr {max(abs($vg - $vs), abs($vg - $vd), abs($vd - $vs))}]
            if {$pair > $worstPair} {
                set worstPair $pair
                set worstPairWhere $name
            }
            if {$type eq "n"} {
                set forward [expr {max($vb - $vd, $vb - $vs)}]
            } else {
                set forward [expr {max($vd - $vb, $vs - $vb)}]
            }
            if {$forward > $worstForward} {
                set worstForward $forward
                set worstForwardWhere $name
            }
        }
    }
} message]} {
    puts stderr "stress: $message"
    exit 1
}
puts "largest terminal pair at $worstPairWhere, largest junction forward bias at $worstForwardWhere"
puts "vmax_pair_v = [format %.4f $worstPair]"
puts "forward_max_v = [format %.4f $worstForward]"
