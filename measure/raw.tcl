# ngspice raw file reader

namespace eval raw {}

# Read the first plot of an ngspice raw file, binary or ascii.
# Returns a dict: names (list), points (count), data (dict name -> list of values).
proc raw::read {path} {
    if {![file readable $path]} {
        error "raw file $path: missing or unreadable"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel

    # parse the header, line by line, up to Binary: or Values:
    set position 0
    set header {}
    set mode ""
    while {$mode eq ""} {
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            error "raw file $path: header ends before the data"
        }
        set line [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]
        if {$line in {Binary: Values:}} {
            set mode [string trimright $line :]
        } else {
            lappend header $line
        }
    }

    set variables -1
    set points -1
    set flags ""
    set names {}
    set inVariables 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> variables]} continue
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} continue
        if {$line eq "Variables:"} {
            set inVariables 1
            continue
        }
        if {$inVariables && [regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $names]} {
                error "raw file $path: variable $index out of order"
            }
            lappend names [string tolower $name]
        }
    }
    if {$variables < 1 || $points < 1} {
        error "raw file $path: no variable or point count in the header"
    }
    if {[llength $names] != $variables} {
        error "raw file $path: header lists [llength $names] of $variables variables"
    }
    if {[string match *complex* $flags]} {
        error "raw file $path: complex data is not read here"
    }

    if {$mode eq "Binary"} {
        set need [expr {8 * $variables * $points}]
        if {[string length $bytes] - $position < $need} {
            error "raw file $path: truncated, [expr {[string length $bytes] - $position}] of $need data bytes"
        }
        binary scan $bytes @${position}q[expr {$variables * $points}] values
    } else {
        set values [regexp -all -inline {\S+} [string range $bytes $position end]]
        set perPoint [expr {$variables + 1}]
        if {[llength $values] < $perPoint * $points} {
            error "raw file $path: truncated, [llength $values] of [expr {$perPoint * $points}] fields"
        }
        set flat {}
        for {set point 0} {$point < $points} {incr point} {
            set base [expr {$point * $perPoint}]
            if {[lindex $values $base] != $point} {
                error "raw file $path: point [lindex $values $base] where $point was expected"
            }
            lappend flat {*}[lrange $values [expr {$base + 1}] [expr {$base + $variables}]]
        }
        set values $flat
    }

    # split into columns, checking each value is a number
    set data {}
    for {set index 0} {$index < $variables} {incr index} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            set value [lindex $values [expr {$point * $variables + $index}]]
            if {![string is double -strict $value]} {
                error "raw file $path: value '$value' of [lindex $names $index] is not a number"
            }
            lappend column $value
        }
        dict set data [lindex $names $index] $column
    }
    return [dict create names $names points $points data $data]
}

# One column of a plot, by name (case-insensitive).
proc raw::vector {plot name} {
    set key [string tolower $name]
    if {![dict exists $plot data $key]} {
        error "no vector $name in the raw file (has: [dict get $plot names])"
    }
    return [dict get $plot data $key]
}
