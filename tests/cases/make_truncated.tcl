#!/usr/bin/env tclsh
# Writes truncated.raw: a binary raw file whose data stop short of its point count

set here [file dirname [file normalize [info script]]]
set header "Title: truncated record\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n"
set data ""
for {set point 0} {$point < 60} {incr point} {
    append data [binary format q2 [list [expr {$point * 1e-9}] [expr {$point * 0.01}]]]
}
set channel [open [file join $here truncated.raw] wb]
puts -nonewline $channel $header$data
close $channel
puts "wrote truncated.raw: 60 of 100 points"
