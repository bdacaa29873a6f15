# Routed netlist to SPICE

proc fail {message} {
    puts stderr "spice: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: tclsh flow/spice.tcl NETLIST.v KIT_SPICE_FOLDER OUT.spice \"PORTS\""
}
lassign $argv netlist kit output ports

# Read the kit's cells
# A pin on a channel is an output, which may be left open; a pin on gates
# only is an input, which may not.
set files [lsort [glob -nocomplain -directory $kit *.spice]]
if {$files eq ""} {
    fail "no cell netlists in $kit"
}
foreach file $files {
    set channel [open $file]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            if {[info exists pins($name)]} {
                fail "$name is defined twice in $kit"
            }
            set pins($name) [lrange $words 2 end]
            set body($name) {}
            set channels($name) {}
        } elseif {$keyword eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            if {[string match -nocase X* [lindex $words 0]]
                && [regexp {^sky130_fd_pr__(special_)?[np]fet_} [lindex $words 5]]} {
                lappend channels($name) [lindex $words 1] [lindex $words 3]
            }
            lappend body($name) $line
        }
    }
}
puts "spice: [array size pins] cells read from $kit"

# Read the routed netlist
set channel [open $netlist]
set text [read $channel]
close $channel
regsub -all {//[^\n]*} $text "" text
regsub -all {/\*.*?\*/} $text "" text

# Name escaped identifiers by their bare text
proc bare {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [string map {" " ""} $name]
}

set module ""
set declared {}
set instances {}
set aliases [dict create]
foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name list]} {
        if {$module ne ""} {
            fail "more than one module in $netlist"
        }
        set module $name
        foreach port [split $list ,] {
            lappend declared [bare $port]
        }
    } elseif {[regexp {^(input|output|inout|wire)\s+(.*)$} $statement -> kind names]} {
        if {[string match {\[*} [string trim $names]]} {
            fail "buses are not handled: $statement"
        }
    } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
        dict set aliases [bare $left] [bare $right]
    } elseif {[regexp {^(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$} $statement -> cell name pin_list]} {
        set connections [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)} $pin_list] {
            if {$net ne ""} {
                dict set connections $pin [bare $net]
            }
        }
        lappend instances [list $cell [bare $name] $connections]
    } else {
        fail "unexpected statement in $netlist: $statement"
    }
}
if {$module eq ""} {
    fail "no module in $netlist"
}
if {[lsort $declared] ne [lsort $ports]} {
    fail "the ports given ($ports) are not the module's ($declared)"
}
puts "spice: module $module, [llength $instances] instances"

# Give every net a SPICE name
set supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
set names [dict create]
set used [dict create VPWR 1 VGND 1]
foreach port $ports {
    dict set names $port $port
    dict set used $port 1
}
proc resolve {net} {
    global aliases
    set seen {}
    while {[dict exists $aliases $net]} {
        if {$net in $seen} {
            fail "assignment loop at $net"
        }
        lappend seen $net
        set net [dict get $aliases $net]
    }
    return $net
}

# Turn text into a SPICE name not yet in the dictionary taken, and take it
proc unique {text takenVariable} {
    upvar 1 $takenVariable taken
    regsub -all {[^A-Za-z0-9_]} $text _ name
    set base $name
    set index 1
    while {[dict exists $taken $name]} {
        set name ${base}_$index
        incr index
    }
    dict set taken $name 1
    return $name
}

proc spice_name {net} {
    global names used
    set net [resolve $net]
    switch -- $net {
        1'b0 - 1'h0 {return VGND}
        1'b1 - 1'h1 {return VPWR}
    }
    if {[dict exists $names $net]} {
        return [dict get $names $net]
    }
    set name [unique $net used]
    dict set names $net $name
    return $name
}

# Check that no two ports are joined by an assignment
foreach port $ports {
    set root [resolve $port]
    if {$root ne $port && $root in $ports} {
        fail "ports $port and $root are the same net"
    }
    if {$root ne $port} {
        dict set names $root $port
    }
}

# Write the subcircuit
set lines {}
set kinds [dict create]
set floating 0
set instance_names [dict create]
foreach instance $instances {
    lassign $instance cell name connections
    if {![info exists pins($cell)]} {
        fail "$cell has no netlist in $kit"
    }
    dict incr kinds $cell
    set spice_instance [unique $name instance_names]
    set nodes {}
    foreach pin $pins($cell) {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [spice_name [dict get $connections $pin]]
        } elseif {$pin in $channels($cell)} {
            lappend nodes [spice_name "unconnected $name $pin"]
            incr floating
        } else {
            fail "input $pin of $name ($cell) is not connected"
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni $pins($cell)} {
            fail "$cell has no pin $pin (instance $name)"
        }
    }
    lappend lines "X$spice_instance [join $nodes] $cell"
}
puts "spice: $floating unconnected outputs left open"

set channel [open $output w]
puts $channel "* Routed $module, generated by flow/spice.tcl from [file tail $netlist] and the kit's cell netlists"
puts $channel ""
puts $channel ".subckt $module [join $ports] VPWR VGND"
puts $channel [join $lines \n]
puts $channel ".ends $module"
foreach cell [lsort [dict keys $kinds]] {
    puts $channel ""
    puts $channel "* [dict get $kinds $cell] in $module"
    puts $channel ".subckt $cell [join $pins($cell)]"
    foreach line $body($cell) {
        puts $channel $line
    }
    puts $channel ".ends $cell"
}
close $channel
puts "spice: [llength $lines] instances of [dict size $kinds] cells written to $output"
