# Writers of damaged raw files for the reader's failure cases.
# The tests call them into their own scratch folder, so nothing here is committed as data.

# A binary raw file whose data stop at 60 of its 100 points.
proc write_truncated {path} {
    set header "Title: truncated record\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n"
    set data ""
    for {set point 0} {$point < 60} {incr point} {
        append data [binary format q2 [list [expr {$point * 1e-9}] [expr {$point * 0.01}]]]
    }
    set channel [open $path wb]
    puts -nonewline $channel $header$data
    close $channel
}

# A raw file whose header has lost its variable and point counts.
proc write_garbled {path} {
    set header "Title: garbled record\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Varia#%: 2\nNo. P0ints two\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n"
    set data [binary format q4 {0 0.1 1e-9 0.2}]
    set channel [open $path wb]
    puts -nonewline $channel $header$data
    close $channel
}
