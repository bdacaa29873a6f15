# Accuracy comparison tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Write a post log for each text and run the comparison on them.
proc agree {args} {
    global root
    set margin 1.0
    set paths {}
    set index 0
    foreach text $args {
        set path [file join [temporaryDirectory] run[incr index].log]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        lappend paths $path
    }
    set status [catch {exec tclsh [file join $root measure agree.tcl] sfdr_db $margin {*}$paths 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

test agree-within {0.8 dB apart agrees within 1 dB} -body {
    agree "tone bin 31\nsfdr_db = 77.700\n" "sfdr_db = 78.500\n"
} -result {0 {ACCURACY AGREES}}

test agree-apart-up {1.5 dB apart fails, fine run higher} -body {
    agree "sfdr_db = 77.000\n" "sfdr_db = 78.500\n"
} -result {1 {ACCURACY FAIL}}

test agree-apart-down {1.5 dB apart fails, fine run lower} -body {
    agree "sfdr_db = 78.500\n" "sfdr_db = 77.000\n"
} -result {1 {ACCURACY FAIL}}

test agree-three-within {three runs within 1 dB agree} -body {
    agree "sfdr_db = 94.100\n" "sfdr_db = 94.900\n" "sfdr_db = 94.500\n"
} -result {0 {ACCURACY AGREES}}

test agree-three-last-apart {the third run 1.2 dB above the lowest fails} -body {
    agree "sfdr_db = 94.100\n" "sfdr_db = 94.500\n" "sfdr_db = 95.300\n"
} -result {1 {ACCURACY FAIL}}

test agree-three-first-apart {the first run 1.2 dB below the highest fails} -body {
    agree "sfdr_db = 94.100\n" "sfdr_db = 95.300\n" "sfdr_db = 94.500\n"
} -result {1 {ACCURACY FAIL}}

test agree-one-log {a single log is a usage error} -body {
    set status [catch {exec tclsh [file join $root measure agree.tcl] sfdr_db 1.0 [file join [temporaryDirectory] run1.log] 2>@1} output]
    list $status [string match "usage:*" $output]
} -result {1 1}

test agree-missing-line {a log without the figure fails} -body {
    agree "sndr_db = 77.000\n" "sfdr_db = 77.000\n"
} -match glob -result {1 {agree: no line 'sfdr_db = NUMBER'*}}

test agree-garbled {a figure that is not a number fails} -body {
    agree "sfdr_db = 77.0x\n" "sfdr_db = 77.000\n"
} -match glob -result {1 {agree: no line*}}

cleanupTests
