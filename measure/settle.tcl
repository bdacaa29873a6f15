# Settling error of a held value

namespace eval settle {}

# Error of a waveform at the instant read, against its value at the instant
# final, in the waveform's units. Signed: read minus final.
proc settle::residual {times values read final} {
    if {$final <= $read} {
        error "settle: the final instant ($final) must come after the read instant ($read)"
    }
    lassign [sample::at $times $values [list $read $final]] atRead atFinal
    return [expr {$atRead - $atFinal}]
}
