# Writers of damaged raw files for the reader's failure cases (write_raw is in
# tests/helpers.tcl).
# The tests call them into their own scratch folder, so nothing here is committed as data.

# A binary raw file whose data stop at 60 of its 100 points: a whole record
# from write_raw, cut 40 points (640 bytes) short.
proc write_truncated {path} {
    set time {}
    set out {}
    for {set point 0} {$point < 100} {incr point} {
        lappend time [expr {$point * 1e-9}]
        lappend out [expr {$point * 0.01}]
    }
    write_raw $path {time v(out)} [list $time $out]
    set channel [open $path r+]
    chan truncate $channel [expr {[file size $path] - 640}]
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
