#!/usr/bin/env tclsh
# Figure agreement between runs of one bench
# Usage: agree.tcl FIGURE MARGIN LOG LOG [LOG ...]

proc figure {path name} {
    if {![file readable $path]} {
        error "no post log $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no line '$name = NUMBER' in $path"
    }
    return $value
}

if {[llength $argv] < 4} {
    puts stderr "usage: agree.tcl FIGURE MARGIN LOG LOG \[LOG ...\]"
    exit 2
}
set logs [lassign $argv name margin]

# Read the figure from every log
if {[catch {
    set values [lmap log $logs {figure $log $name}]
} message]} {
    puts stderr "agree: $message"
    exit 1
}
foreach log $logs value $values {
    puts "$name: [format %.3f $value] in $log"
}

# Judge the spread of all runs
set sorted [lsort -real $values]
set spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]
puts "$name: [format %.3f $spread] from the lowest to the highest of [llength $values] runs (at most $margin)"
if {$spread > $margin} {
    puts "ACCURACY FAIL"
    exit 1
}
puts "ACCURACY AGREES"
