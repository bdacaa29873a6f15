# Sequencer flow

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh flow/sequencer.tcl RUN_FOLDER"
}
set source [file dirname [file dirname [file normalize [info script]]]]
set run [file normalize [lindex $argv 0]]

# Check tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
set flow_home [file normalize $env(FLOW_HOME)]
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# Keep the run out of the kit and the sources
proc inside {path folder} {
    expr {$path eq $folder || [string match "$folder/*" $path]}
}
if {[inside $run $flow_home]} {
    fail "the run folder $run is inside FLOW_HOME"
}
if {[inside $source $run] || ([inside $run $source] && ![inside $run $source/build])} {
    fail "the run folder $run is in the source tree; use a folder under build/"
}

# Clear the last run's results
file mkdir $run
foreach folder {design logs objects reports results} {
    file delete -force $run/$folder
}
foreach name {flow.log figures.log figures.txt timing.rpt antenna.rpt sequencer.v} {
    file delete -force $run/$name
}

# Copy the design into the run
file mkdir $run/design
file copy $source/flow/config.mk $source/flow/sequencer.sdc $source/rtl/sequencer.sv $run/design

# Run the stock flow one stage at a time
# The flow runs in the run folder, because its extraction leaves a scratch
# file in the working folder. NUM_CORES is the thread count of every
# OpenROAD step.
cd $run
set flow [list make --file=$flow_home/Makefile DESIGN_CONFIG=$run/design/config.mk \
    WORK_HOME=$run NUM_CORES=1]
set started [clock seconds]
foreach stage {synth floorplan place cts route finish} {
    puts "flow: $stage"
    flush stdout
    set status [catch {
        exec {*}$flow $stage >>& $run/flow.log
    }]
    if {$status} {
        fail "$stage failed, see $run/flow.log"
    }
}
set elapsed [expr {[clock seconds] - $started}]
puts "flow: routed in $elapsed s"

# Read the figures from the routed block
set env(FLOW_RUN) $run
if {[catch {
    exec {*}$flow RUN_SCRIPT=$source/flow/figures.tcl run >& $run/figures.log
}]} {
    fail "the figures could not be read, see $run/figures.log"
}

# Print the figures
set names {setup_slack_ns hold_slack_ns violations}
set channel [open $run/figures.txt]
set figures [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) (\S+)$} $line -> name value]} {
        dict set figures $name $value
    } elseif {$line ne ""} {
        fail "unexpected line in $run/figures.txt: $line"
    }
}
close $channel
foreach name $names {
    if {![dict exists $figures $name]} {
        fail "$name is missing from $run/figures.txt"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$name is not a finite number: $value"
    }
    puts "$name = $value"
}
