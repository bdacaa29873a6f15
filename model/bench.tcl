#!/usr/bin/env tclsh
# Dousamp model bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {raw sample spectrum fit hold} {
    source [file join $root measure $part.tcl]
}

# Records of the model: the SFDR record matches the sfdr deck's, the SNDR
# records put the tone near half the sampling rate on both ranges.
set sfdr_samples 64
set sfdr_bin 31
set sndr_samples 4096
set sndr_bin 1983
set hold_order 3
set source_ohm 100
set vcm 0.9
set read_before 1e-9

# Stop the runs still going before failing, so no ngspice outlives the bench.
proc fail {message} {
    global runs
    puts stderr "model: $message"
    if {[info exists runs]} {
        dict for {name run} $runs {
            catch {exec kill {*}[pid [lindex $run 0]]}
        }
    }
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lines of a deck or fragment with every .include replaced by the lines of
# the file it names, a relative name taken from the including file's folder.
proc inline {path} {
    set folder [file dirname $path]
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[file pathtype $name] eq "relative"} {
                set name [file join $folder $name]
            }
            if {![file readable $name]} {
                error "$path includes $name, which is missing"
            }
            lappend lines {*}[inline $name]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Write a deck from the project's benches under the corner's header and the
# configured cells, with .param values replaced where overrides name them.
proc compose {deck target overrides} {
    global env
    set lines [inline $deck]
    set title [lindex $lines 0]
    set body {}
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            dict for {name value} $overrides {
                if {[regsub -nocase "(\\s)$name=\\S+" $line "\\1$name=$value" line]} {
                    dict set found $name 1
                }
            }
        }
        lappend body $line
    }
    dict for {name value} $overrides {
        if {![dict exists $found $name]} {
            error "$deck has no .param $name to set"
        }
    }
    set text "$title (model bench)\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text [join $body \n] \n
    spit $target $text
}

# Start one deck in its own folder, where it writes its raw file. Every deck
# runs as its own ngspice process, so the runs overlap.
proc start {name deck {overrides {}} {needs {}}} {
    global env root runs
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set path [file join $folder $name.sp]
    compose [file join $root $deck] $path $overrides
    puts "model: starting $deck as $name"
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    # The shell sends ngspice's output to the log, and the pipe only waits for it.
    set channel [open |[list sh -c {exec ngspice -b "$0" > "$1" 2>&1} $path $log] r]
    cd $here
    dict set runs $name [list $channel $folder $log $needs [clock seconds]]
}

# Wait for one run and return its folder, its log text and its "name = number"
# figures. Any error line, a non-zero exit or a missing figure fails the bench.
proc finish {name} {
    global runs
    lassign [dict get $runs $name] channel folder log needs started
    set status [catch {close $channel} message]
    set text [slurp $log]
    if {$status} {
        fail "$name: ngspice failed ($message), see $log"
    }
    # A failed gmin or source step is followed by the next method, so only its outcome counts
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|abort|too small|singular|fail} $line]
                && ![regexp -nocase {^\s*warning: (dynamic |true )?(gmin|source) stepping failed\s*$} $line]} {
            fail "$name: '[string trim $line]' in $log"
        }
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key $needs {
        if {![dict exists $figures $key]} {
            fail "$name: no $key in $log"
        }
    }
    puts "model: $name done after [expr {[clock seconds] - $started}] s"
    return [list $folder $text $figures]
}

# Check the environment that signoff gives a command bench
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SPICE_USERINIT_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run the bench through signoff"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set parameters [dict create temperature_c $env(SIGNOFF_TEMP) vcm_v $vcm source_ohm $source_ohm]
set notes {}
set runs {}

# Start the records where the sfdr bench starts its record, so that both are settled
set config [slurp [file join $root signoff dousamp.toml]]
if {![regexp {post = "tclsh measure/held.tcl sfdr sfdr.raw --release (\S+) --skip (\d+) --count} $config -> sfdr_release sfdr_skip]} {
    fail "no --release and --skip in the sfdr bench of signoff/dousamp.toml"
}

# Start the block runs and the transistors' sfdr deck together
start switch benches/model_switch.sp
foreach range {0 1} prefix {high low} {
    start noise_$prefix benches/noise.sp [dict create range $range] {c_sample_ff c_parasitic_ff ota_uv total_uv}
    start bias_$prefix benches/biasrun.sp [dict create range $range] {settle_ns}
}
start hold_high benches/model_hold.sp
start hold_low benches/model_hold_low.sp
start sfdr benches/sfdr.sp

# Take the input switch's on-resistance against input level
lassign [finish switch] folder text figures
set table {}
foreach line [split $text \n] {
    if {[regexp {switch_level = (\S+) ron_p_ohm = (\S+) ron_n_ohm = (\S+)} $line -> level ron_p ron_n]} {
        foreach value [list $level $ron_p $ron_n] {
            if {![string is double -strict $value]} {
                fail "switch: '$value' is not a number in '$line'"
            }
        }
        lappend table [list $level $ron_p $ron_n]
    }
}
if {[llength $table] < 2} {
    fail "switch: [llength $table] levels in the table, 2 needed"
}
dict set parameters switch_levels [llength $table]
set index 0
foreach row $table {
    incr index
    lassign $row level ron_p ron_n
    dict set parameters switch_level_v_$index $level
    dict set parameters ron_p_ohm_$index $ron_p
    dict set parameters ron_n_ohm_$index $ron_n
}

# Take C, and Cp with the OTA's hold noise on both ranges, since the OTA's input load moves with its bias
foreach range {0 1} prefix {high low} {
    lassign [finish noise_$prefix] folder text figures
    dict set parameters ${prefix}_ota_noise_uv [dict get $figures ota_uv]
    dict set parameters ${prefix}_c_parasitic_f [expr {[dict get $figures c_parasitic_ff] * 1e-15}]
    if {$range == 0} {
        dict set parameters c_sample_f [expr {[dict get $figures c_sample_ff] * 1e-15}]
    }
}

# Take the bias start time on both ranges
foreach range {0 1} prefix {high low} {
    lassign [finish bias_$prefix] folder text figures
    dict set parameters ${prefix}_bias_start_ns [dict get $figures settle_ns]
}

# Take clock delays, settling, end-of-hold error and common mode from the hold-step runs
foreach prefix {high low} release {412e-9 1612e-9} {
    lassign [finish hold_$prefix] folder
    if {[catch {
        set plot [raw::read [file join $folder model_hold[expr {$prefix eq "low" ? "_low" : ""}].raw]]
        set result [hold::parameters $plot v(xdut.phi1e) v(xdut.phi2) $vdd $release $read_before $vcm $hold_order]
    } message]} {
        fail "hold_$prefix: $message"
    }
    dict for {name value} [dict remove $result residual_v levels] {
        dict set parameters ${prefix}_$name $value
    }
    lappend notes "$prefix range: [dict get $result levels] stepped levels, fit residual at most [format %.2f [expr {[dict get $result residual_v] * 1e6}]] uV"
}

# Write the parameter file
set params [file join $dir model.params]
set text "# Dousamp model parameters at $env(SIGNOFF_CORNER), written by model/bench.tcl from its block runs\n"
foreach note $notes {
    append text "# $note\n"
}
dict for {name value} $parameters {
    append text [format "%s %.10g\n" $name $value]
}
spit $params $text
puts "model: parameters written to $params"

# Run the transistors' sfdr deck and measure it as the sfdr bench does
lassign [finish sfdr] folder
set held [list tclsh [file join $root measure held.tcl] sfdr [file join $folder sfdr.raw] \
    --release $sfdr_release --skip $sfdr_skip --count $sfdr_samples --vdd $vdd --spectrum [file join $dir sfdr.spectrum]]
if {[catch {exec {*}$held 2>@1} output]} {
    fail "sfdr: held.tcl failed: $output"
}
if {![regexp -line {^sfdr_db = (\S+)$} $output -> transistor_sfdr] || ![string is double -strict $transistor_sfdr]} {
    fail "sfdr: no sfdr_db from held.tcl: $output"
}

# Build the model and its record testbench
set binary [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model dousamp_model.sv] [file join $root model record_tb.sv] 2>@1} output]} {
    fail "iverilog failed: $output"
}

# Run one model record and return its spectrum's figures
proc record {name samples bin range noise seed} {
    global dir binary params sfdr_skip
    set path [file join $dir $name.record]
    file delete $path
    puts "model: recording $samples samples on range $range, noise $noise"
    set start [clock seconds]
    if {[catch {exec vvp -n $binary +params=$params +samples=$samples +skip=$sfdr_skip +bin=$bin +range=$range +noise=$noise +seed=$seed +out=$path 2>@1} output]} {
        fail "$name: vvp failed: $output"
    }
    if {[regexp -nocase -line {^(.*(error|fatal|warning).*)$} $output -> line]} {
        fail "$name: '$line' from vvp"
    }
    if {[catch {
        set values [spectrum::load $path]
        if {[llength $values] != $samples} {
            error "[llength $values] samples in $path, $samples expected"
        }
        set result [spectrum::analyse $values $bin]
        spectrum::write [file join $dir $name.spectrum] $values [dict get $result tone]
    } message]} {
        fail "$name: $message"
    }
    puts "model: $name took [expr {[clock seconds] - $start}] s, tone [format %.5f [dict get $result tone]] V, largest spur in bin [dict get $result spur_bin]"
    return $result
}

set noiseless [record model_sfdr $sfdr_samples $sfdr_bin 0 0 1]
set high [record model_high $sndr_samples $sndr_bin 0 1 1]
set low [record model_low $sndr_samples $sndr_bin 1 1 2]

# Print the figures
set model_sfdr [dict get $noiseless sfdr_db]
puts [format "transistor_sfdr_db = %.3f" $transistor_sfdr]
puts [format "sfdr_db = %.3f" $model_sfdr]
puts [format "sfdr_delta_db = %.3f" [expr {abs($model_sfdr - $transistor_sfdr)}]]
puts [format "hd3_db = %.3f" [dict get $noiseless hd3_db]]
puts [format "sndr_high_db = %.3f" [dict get $high sndr_db]]
puts [format "sfdr_high_db = %.3f" [dict get $high sfdr_db]]
puts [format "sndr_low_db = %.3f" [dict get $low sndr_db]]
puts [format "sfdr_low_db = %.3f" [dict get $low sfdr_db]]
