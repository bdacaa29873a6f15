# Stress measurement tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root measure raw.tcl]
source [file join $root measure netlist.tcl]
set cell [file join $root tests cases stress_cell.spice]

# Run the stress script on a record of the two-inverter cell.
proc stress {columns} {
    global root cell
    set path [file join [temporaryDirectory] stress.raw]
    write_raw $path {time v(vdd) v(a) v(xdut.mid) v(y)} $columns
    set output [exec tclsh [file join $root measure stress.tcl] $path top xdut {vdd 0 a y} $cell 2>@1]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

test netlist-flatten {devices under two levels take top-level node names} -body {
    lmap device [netlist::mosfets [netlist::read [list $cell]] top xdut {vdd 0 a y}] {
        lassign $device name type terminals
        list $name $type $terminals
    }
} -result {{xdut.x1.xmn n {xdut.mid a 0 0}} {xdut.x1.xmp p {xdut.mid a vdd vdd}} {xdut.x2.xmn n {y xdut.mid 0 0}} {xdut.x2.xmp p {y xdut.mid vdd vdd}}}

test netlist-missing {an instance of an unknown cell fails} -body {
    netlist::mosfets [netlist::read [list $cell]] nothing xdut {a b}
} -returnCodes error -match glob -result {*no subcircuit nothing*}

test stress-gate-drain {a gate 2.5 V above a drain is the largest pair} -body {
    # a = 0 to 2.5 V while mid sits at 0 and y at 1.8 V
    stress {{0 1e-9 2e-9} {1.8 1.8 1.8} {0 2.5 0} {0 0 0} {1.8 1.8 1.8}}
} -result {vmax_pair_v 2.5000 forward_max_v 0.0000}

test stress-pair-order {the larger pair wins whichever device has it} -body {
    set first [dict get [stress {{0 1e-9} {1.8 1.8} {0 2.2} {0 0} {1.8 1.8}}] vmax_pair_v]
    set second [dict get [stress {{0 1e-9} {1.8 1.8} {0 0} {1.8 1.8} {0 -0.4}}] vmax_pair_v]
    list $first $second
} -result {2.2000 2.2000}

test stress-forward {an NMOS drain 0.4 V below its bulk is a forward junction} -body {
    dict get [stress {{0 1e-9} {1.8 1.8} {0 0} {0 -0.4} {1.8 1.8}}] forward_max_v
} -result 0.4000

test stress-missing-node {a record without an inner node fails} -body {
    set path [file join [temporaryDirectory] bare.raw]
    write_raw $path {time v(vdd) v(a)} {{0 1e-9} {1.8 1.8} {0 0}}
    exec tclsh [file join $root measure stress.tcl] $path top xdut {vdd 0 a y} $cell
} -returnCodes error -match glob -result {*no vector v(xdut.mid)*}

cleanupTests
