# Noise breakdown tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root tests cases bad_raw.tcl]

# Write an integrated-noise plot of name-value pairs, one point each, with the
# names wrapped in v() as ngspice writes them.
proc noise_raw {name pairs} {
    set path [file join [temporaryDirectory] $name]
    set names {}
    set columns {}
    foreach {vector value} $pairs {
        lappend names v($vector)
        lappend columns [list $value]
    }
    write_raw $path $names $columns
    return $path
}

# Run the breakdown; returns its figures as a dict, or raises its message.
proc breakdown {path} {
    global root
    set output [exec tclsh [file join $root measure noise.tcl] $path 2>@1]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# One device of each group and one left over, in uV, with the sources that
# ngspice lists beside each device. The squares add up to 459 uV^2.
set devices {
    m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt      3e-6
    m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt      4e-6
    m.xota.xmsinkp.msky130_fd_pr__nfet_01v8        9e-6
    m.xota.xmsinkcn.msky130_fd_pr__nfet_01v8       12e-6
    m.xota.xmtopp.msky130_fd_pr__pfet_01v8         6e-6
    m.xota.xmtail.msky130_fd_pr__pfet_01v8         8e-6
    m.xota.xmncasp.msky130_fd_pr__nfet_01v8        2e-6
    m.xota.xmflyoutn.msky130_fd_pr__nfet_01v8      1e-6
    m.xsampler.x12.msky130_fd_pr__nfet_01v8        10e-6
    r.xbias.xrv.x0.rbody                           2e-6
}

# Give each MOSFET thermal and flicker parts, each resistor the same with an underscore.
proc with_sources {devices} {
    set pairs {}
    foreach {device value} $devices {
        lappend pairs $device $value
        set separator [expr {[string match r.* $device] ? "_" : "."}]
        set thermal [expr {$value * 0.8}]
        set flicker [expr {$value * 0.6}]
        lappend pairs $device${separator}thermal $thermal $device${separator}1overf $flicker
    }
    return $pairs
}

proc total_of {devices} {
    set sum 0.0
    foreach {device value} $devices {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

proc plot {devices {total ""}} {
    if {$total eq ""} {
        set total [total_of $devices]
    }
    set pairs [list onoise_total $total inoise_total 1.0]
    foreach {name value} [with_sources $devices] {
        lappend pairs onoise_total.$name $value inoise_total.$name [expr {$value * 7}]
    }
    return $pairs
}

test noise-groups {each group is the root sum of squares of its devices} -body {
    set figures [breakdown [noise_raw groups.raw [plot $devices]]]
    lmap name {input_pair_uv sinks_uv sources_uv cascodes_uv cmfb_uv flip_around_uv rest_uv} {
        dict get $figures $name
    }
} -result {5.000 15.000 10.000 2.000 1.000 10.000 2.000}

test noise-sources-first {a device listed after its own sources is not counted twice} -body {
    set pairs [list onoise_total 5e-6 \
        onoise_total.m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt.id 3e-6 \
        onoise_total.m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt.1overf 4e-6 \
        onoise_total.m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt 5e-6]
    dict get [breakdown [noise_raw first.raw $pairs]] input_pair_uv
} -result 5.000

test noise-top-level-resistor {a bench resistor at the top level goes to the rest} -body {
    set pairs [list onoise_total 5e-6 onoise_total_rinp 5e-6 onoise_total_rinp_thermal 5e-6 onoise_total_rinp_1overf 0.0]
    dict get [breakdown [noise_raw resistor.raw $pairs]] rest_uv
} -result 5.000

test noise-short {groups that fall 2 percent short of the total fail} -body {
    breakdown [noise_raw short.raw [plot $devices [expr {[total_of $devices] * 1.02}]]]
} -returnCodes error -match glob -result {*groups add up to 21.424 uV against a total of 21.853 uV*}

test noise-over {groups that exceed the total by 2 percent fail} -body {
    breakdown [noise_raw over.raw [plot $devices [expr {[total_of $devices] / 1.02}]]]
} -returnCodes error -match glob -result {*groups add up to 21.424 uV against a total of 21.004 uV*}

test noise-no-devices {a plot without the devices' noise fails} -body {
    breakdown [noise_raw bare.raw {onoise_total 2e-4 inoise_total 1.0}]
} -returnCodes error -match glob -result {*no noise of any device*}

test noise-no-total {a plot without the total fails} -body {
    breakdown [noise_raw untotalled.raw [lrange [plot $devices] 2 end]]
} -returnCodes error -match glob -result {*no onoise_total*}

test noise-truncated {a truncated raw file fails} -body {
    set path [file join [temporaryDirectory] cut.raw]
    write_truncated $path
    breakdown $path
} -returnCodes error -match glob -result {*: truncated, 960 of 1600 data bytes*}

test noise-garbled {a raw file with a garbled header fails} -body {
    set path [file join [temporaryDirectory] garbled.raw]
    write_garbled $path
    breakdown $path
} -returnCodes error -match glob -result {*no variable or point count*}

cleanupTests
