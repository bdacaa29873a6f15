#!/usr/bin/env tclsh
# Test runner

package require tcltest
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dousamp-tests-[pid]]
file mkdir $scratch

# Run each test file in its own interpreter and add up its counts.
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    set log [file join $scratch [file tail $path].log]
    set status [catch {exec [info nameofexecutable] $path -tmpdir $scratch >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    puts -nonewline $text
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        puts "[file tail $path]: no summary line, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}
file delete -force $scratch
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
