# Test helpers

# Write a binary raw file of the given columns.
proc write_raw {path names columns} {
    set header "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: [llength [lindex $columns 0]]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set data ""
    for {set point 0} {$point < [llength [lindex $columns 0]]} {incr point} {
        foreach column $columns {
            append data [binary format q [lindex $column $point]]
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel $header$data
    close $channel
}

# A 10 MHz bench record on a 1 ns grid: clock rising at 10 ns + k 100 ns,
# phi1e falling at 58 ns + k 100 ns, differential output held[k] from the rise
# that ends cycle k's track onwards. The input is inputs[k] in cycle k's track,
# and moves to moved[k] in its hold when moved is given. Returns the raw file's path.
proc bench_raw {path cycles held {inputs {}} {supply -1e-3} {moved {}}} {
    set time {}
    set clock {}
    set phi1e {}
    set outp {}
    set outn {}
    set inp {}
    set inn {}
    set current {}
    for {set step 0} {$step <= 100 * $cycles + 20} {incr step} {
        set t [expr {$step * 1e-9}]
        set phase [expr {($step - 10) % 100}]
        set cycle [expr {($step - 10) / 100}]
        lappend time $t
        lappend clock [expr {$step >= 10 && $phase < 50 ? 1.8 : 0.0}]
        lappend phi1e [expr {$step >= 10 && $phase < 48 ? 1.8 : 0.0}]
        set value [expr {$step < 60 || $cycle >= [llength $held] ? 0.0 : [lindex $held [expr {$phase >= 50 ? $cycle : $cycle - 1}]]}]
        if {$value eq ""} {
            set value 0.0
        }
        lappend outp [expr {0.9 + $value / 2.0}]
        lappend outn [expr {0.9 - $value / 2.0}]
        set input [expr {$cycle >= 0 && $cycle < [llength $inputs] ? [lindex $inputs $cycle] : 0.0}]
        if {$phase >= 50 && $cycle >= 0 && $cycle < [llength $moved]} {
            set input [lindex $moved $cycle]
        }
        lappend inp [expr {0.9 + $input / 2.0}]
        lappend inn [expr {0.9 - $input / 2.0}]
        lappend current $supply
    }
    write_raw $path {time v(clk) v(xdut.phi1e) v(outp) v(outn) v(inp) v(inn) i(vdd)} \
        [list $time $clock $phi1e $outp $outn $inp $inn $current]
    return $path
}

# Run the held-output script; returns its figures as a dict, or raises its message.
proc held {args} {
    global root
    set output [exec tclsh [file join $root measure held.tcl] {*}$args --vdd 1.8 2>@1]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}
