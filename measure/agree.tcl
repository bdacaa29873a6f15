#!/usr/bin/env tclsh
# Compare one figure between two post logs of the same bench, as the accuracy
# rerun requires: the run at tight reltol and step must agree with the
# project's settings within a given margin.
# Usage: agree.tcl FIGURE MARGIN LOG_NORMAL LOG_FINE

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

if {[llength $argv] != 4} {
    puts stderr "usage: agree.tcl FIGURE MARGIN LOG_NORMAL LOG_FINE"
    exit 2
}
lassign $argv name margin normal fine
if {[catch {
    set a [figure $normal $name]
    set b [figure $fine $name]
} message]} {
    puts stderr "agree: $message"
    exit 1
}
set diff [expr {abs($a - $b)}]
puts "$name: [format %.3f $a] at the project's settings, [format %.3f $b] at the tight settings, [format %.3f $diff] apart (at most $margin)"
if {$diff > $margin} {
    puts "ACCURACY FAIL"
    exit 1
}
puts "ACCURACY AGREES"
