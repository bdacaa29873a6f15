# SPICE subcircuit reader and flattener for device terminals

namespace eval netlist {}

# Read .subckt blocks from files: dict name -> {ports {...} elements {{name nodes... model} ...}}.
proc netlist::read {paths} {
    set result {}
    foreach path $paths {
        if {![file readable $path]} {
            error "netlist $path: missing or unreadable"
        }
        set channel [open $path]
        set text [::read $channel]
        close $channel

        # join continuation lines, drop comments
        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports [lmap word [lrange $words 2 end] {if {[string match *=* $word]} break; set word}]
                    dict set result $current [dict create ports $ports elements {}]
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current eq ""} continue
                    set nodes [lmap word [lrange $words 1 end] {if {[string match *=* $word]} break; set word}]
                    dict with result $current {
                        lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
                    }
                }
            }
        }
    }
    return $result
}

# MOSFETs under an instance, with their terminals as top-level node names.
# Returns a list of {path type {d g s b}}, type n or p.
proc netlist::mosfets {subckts cell path connections} {
    if {![dict exists $subckts $cell]} {
        error "netlist: no subcircuit $cell"
    }
    set ports [dict get $subckts $cell ports]
    if {[llength $ports] != [llength $connections]} {
        error "netlist: $path has [llength $connections] connections for the [llength $ports] ports of $cell"
    }
    set map [dict create]
    foreach port $ports node $connections {
        dict set map $port $node
    }
    set result {}
    foreach element [dict get $subckts $cell elements] {
        lassign $element name nodes model
        set outer [lmap node $nodes {
            expr {[dict exists $map $node] ? [dict get $map $node] : ($node eq "0" ? "0" : "$path.$node")}
        }]
        if {[regexp {^sky130_fd_pr__([np])fet} $model -> type]} {
            if {[llength $outer] != 4} {
                error "netlist: $path.$name has [llength $outer] terminals"
            }
            lappend result [list $path.$name $type $outer]
        } elseif {[dict exists $subckts $model]} {
            lappend result {*}[mosfets $subckts $model $path.$name $outer]
        }
    }
    return $result
}
