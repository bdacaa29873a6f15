# Coherent spectra: DFT, SFDR and SNDR

namespace eval spectrum {}

# Complex DFT of a real record, as a list of {re im} for bins 0 to N/2.
# A radix-2 FFT for powers of two, a direct sum otherwise.
proc spectrum::dft {samples} {
    set count [llength $samples]
    if {$count < 4} {
        error "spectrum: a record needs at least 4 samples, has $count"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample '$value' is not a number"
        }
    }
    if {($count & ($count - 1)) == 0} {
        set bins [fft $samples]
    } else {
        set bins {}
        set pi [expr {acos(-1)}]
        for {set bin 0} {$bin < $count} {incr bin} {
            set re 0.0
            set im 0.0
            set index 0
            foreach value $samples {
                set angle [expr {-2.0 * $pi * $bin * $index / $count}]
                set re [expr {$re + $value * cos($angle)}]
                set im [expr {$im + $value * sin($angle)}]
                incr index
            }
            lappend bins [list $re $im]
        }
    }
    return [lrange $bins 0 [expr {$count / 2}]]
}

# Iterative radix-2 FFT of a real record whose length is a power of two.
proc spectrum::fft {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    # order the input by bit-reversed index
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset re $reversed [expr {double([lindex $samples $index])}]
    }

    # combine butterflies stage by stage
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }
    set bins {}
    foreach r $re i $im {
        lappend bins [list $r $i]
    }
    return $bins
}

# Amplitude of each bin from 0 to N/2, scaled so that a full-scale
# sine of amplitude A in a middle bin reads A.
proc spectrum::amplitudes {samples} {
    set count [llength $samples]
    set result {}
    set bin 0
    foreach pair [dft $samples] {
        lassign $pair re im
        set scale [expr {($bin == 0 || 2 * $bin == $count) ? 1.0 / $count : 2.0 / $count}]
        lappend result [expr {$scale * hypot($re, $im)}]
        incr bin
    }
    return $result
}

# SFDR, SNDR and the tone of a coherent record. The tone is the largest
# bin above DC unless bin is given; the spur is the largest other bin above DC.
proc spectrum::analyse {samples {bin {}}} {
    set amplitudes [amplitudes $samples]
    set last [expr {[llength $amplitudes] - 1}]
    if {$bin eq ""} {
        set bin 1
        for {set index 1} {$index <= $last} {incr index} {
            if {[lindex $amplitudes $index] > [lindex $amplitudes $bin]} {
                set bin $index
            }
        }
    } elseif {$bin < 1 || $bin > $last} {
        error "spectrum: tone bin $bin outside 1 to $last"
    }
    set tone [lindex $amplitudes $bin]
    if {$tone <= 0} {
        error "spectrum: no tone in bin $bin"
    }
    set spur 0.0
    set spurBin 0
    set rest 0.0
    for {set index 1} {$index <= $last} {incr index} {
        if {$index == $bin} continue
        set amplitude [lindex $amplitudes $index]
        set power [expr {$amplitude * $amplitude / ($index == $last ? 1.0 : 2.0)}]
        set rest [expr {$rest + $power}]
        if {$amplitude > $spur} {
            set spur $amplitude
            set spurBin $index
        }
    }
    set tonePower [expr {$tone * $tone / 2.0}]
    set floor 1e-300
    set result [dict create \
        bin $bin tone $tone spur_bin $spurBin \
        sfdr_db [expr {20.0 * log10($tone / max($spur, $floor))}] \
        sndr_db [expr {10.0 * log10($tonePower / max($rest, $floor))}]]

    # Add HD2 and HD3 in dBc where they fold onto a bin of their own
    foreach order {2 3} {
        set harmonic [harmonic [llength $samples] $bin $order]
        if {$harmonic != 0 && $harmonic != $bin} {
            set amplitude [lindex $amplitudes $harmonic]
            dict set result hd${order}_bin $harmonic
            dict set result hd${order}_db [expr {20.0 * log10(max($amplitude, $floor) / $tone)}]
        }
    }
    return $result
}

# Bin that harmonic order of a tone in bin folds onto, in a record of count samples.
proc spectrum::harmonic {count bin order} {
    set folded [expr {($order * $bin) % $count}]
    if {2 * $folded > $count} {
        set folded [expr {$count - $folded}]
    }
    return $folded
}

# Write each bin's level in dB against the tone as a "bin dBc" table, for the datasheet's plots.
proc spectrum::write {path samples tone} {
    set channel [open $path w]
    puts $channel "# bin dBc"
    set bin 0
    foreach amplitude [amplitudes $samples] {
        puts $channel [format "%d %.3f" $bin [expr {20.0 * log10(max($amplitude, 1e-300) / $tone)}]]
        incr bin
    }
    close $channel
}

# Read a record written one sample a line; a blank or unreadable line fails.
proc spectrum::load {path} {
    if {![file readable $path]} {
        error "spectrum: record $path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set value [string trim $line]
        if {![string is double -strict $value]} {
            error "spectrum: line $number of $path is not a number: '$line'"
        }
        lappend result $value
    }
    if {[llength $result] == 0} {
        error "spectrum: record $path holds no sample"
    }
    return $result
}
