#!/usr/bin/env tclsh
# Sequencer testbench and reset test in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
set params [file join $root tests cases sequencer_model.params]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build tb]
}
file mkdir $work

# Compile one testbench; the sequencer takes its timescale from the command file.
proc compile {name sources} {
    global root work
    set image [file join $work $name.vvp]
    file delete $image
    puts "compile $name"
    set command [list iverilog -g2012 -Wall -o $image -c [file join $root rtl sequencer.f]]
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        error "$name does not compile"
    }
    if {$output ne ""} {
        puts $output
    }
    return $image
}

# Run one testbench, and read its counts from its closing line.
proc simulate {name image arguments} {
    puts "run $name"
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    puts $output
    if {$status} {
        error "$name did not finish: $::errorCode"
    }
    if {![regexp -line "^$name: \\d+ \\w+, (\\d+) failures, (\\d+) unknown outputs\$" $output -> failed unknown]} {
        error "$name printed no closing line"
    }
    return [list $failed $unknown]
}

if {[catch {
    if {![file readable $params]} {
        error "no model parameters in $params"
    }

    # The sequence with the model, then the reset test
    set image [compile sequencer_tb {model/dousamp_model.sv tb/sequencer_tb.sv}]
    lassign [simulate sequencer_tb $image [list +params=$params +seed=1 +noise=0]] bench_failures bench_unknowns

    set image [compile sequencer_reset_tb {tb/sequencer_reset_tb.sv}]
    lassign [simulate sequencer_reset_tb $image {}] reset_failures reset_unknowns
} message]} {
    puts stderr "sequencer: $message"
    exit 1
}

puts "failures = [expr {$bench_failures + $reset_failures}]"
puts "unknowns = [expr {$bench_unknowns + $reset_unknowns}]"
