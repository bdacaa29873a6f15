#!/usr/bin/env tclsh
# Waveform tables for the datasheet's plots

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root measure raw.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tables.tcl RUN_FOLDER TABLE_FOLDER"
    exit 2
}
lassign $argv run tables
file mkdir $tables

# Write the named vectors of a raw file as columns, time in ns, between two instants.
proc table {raw path start stop columns} {
    puts "tables: $raw"
    set plot [raw::read $raw]
    set time [raw::vector $plot time]
    set vectors [lmap name $columns {raw::vector $plot $name}]
    set channel [open $path w]
    puts $channel "# time_ns $columns"
    set index 0
    foreach t $time {
        if {$t >= $start && $t <= $stop} {
            set row [list [format %.3f [expr {$t * 1e9}]]]
            foreach vector $vectors {
                lappend row [format %.6g [lindex $vector $index]]
            }
            puts $channel [join $row " "]
        }
        incr index
    }
    close $channel
}

# Hold settling of the full-range step at 10 MS/s
table [file join $run spec settle_high tt settle_high.raw] [file join $tables settle.dat] \
    1.15e-6 1.60e-6 {v(clk) v(outp) v(outn)}

# Wake-up from sleep with the co-simulated sequencer
table [file join $run spec wake tt wake.raw] [file join $tables wake.dat] \
    0 1.0e-6 {v(clk) v(sleep) v(enable) v(precharge) v(ready) v(outp) v(outn)}

# Spectra written by the sfdr and model benches
foreach {bench name} {sfdr sfdr.spectrum model model_high.spectrum model model_low.spectrum} {
    set path [file join $run spec $bench tt $name]
    if {![file readable $path]} {
        puts stderr "tables: $path is missing"
        exit 1
    }
    file copy -force $path [file join $tables $name]
}
puts "tables: written to $tables"
