# Sampler core layout

# Geometry helpers, in microns
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# Paint a via stack between two metals over one area
proc stack {from to xa ya xb yb} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    set y0 [expr {min($ya, $yb)}]
    set y1 [expr {max($ya, $yb)}]
    set metals {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        set margin [expr {[lindex $metals $level] eq "m5" ? 0.16 : 0.1}]
        rect [lindex $metals $level] [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    for {set level $first} {$level < $last} {incr level} {
        rect [lindex $cuts $level] $x0 $y0 $x1 $y1
    }
}

proc tag {name layer x0 y0 x1 y1 {port 0}} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# Make a kit device cell once and place copies of it
proc device {type args} {
    box values 0 0 0 0
    set instance [magic::gencell_create $type sky130 [dict create {*}$args]]
    set name [instance list celldef $instance]
    select cell $instance
    delete
    return $name
}

proc place {cellname instance x y {mirror 0}} {
    set orient [expr {$mirror ? "h" : "0"}]
    getcell $cellname $orient child 0 0 parent [grid $x] [grid $y]
    identify $instance
}

load sampler
units internal
snap internal

# Unit capacitor array
# Columns are 12.8 um apart so that each column carries all four m5 strips
# (sump, sumn, topp, topn) over its units. Every unit then sees the same
# wiring, and its side is set only by where its two via4 cuts are.
set pitch_x 12.8
set pitch_y 7.0
set columns 6
set rows 10
set pattern {
    PNPN
    NPNP
    PNPN
    NPNP
    NPNP
    PNPN
    NPNP
    PNPN
}

proc column_x {i} {
    global pitch_x columns
    return [expr {($i - ($columns - 1) / 2.0) * $pitch_x}]
}

proc row_y {j} {
    global pitch_y
    return [expr {$j * $pitch_y}]
}

set capm_offset -0.73

# Give the strip offsets from a unit centre in the right half, where the
# kit's cell keeps its capm centre at x = -0.73 and its bottom-plate contact
# on the right; the left half is the mirror image.
set strips {
    sum_a {-1.6 sumn sump}
    sum_b {1.6 sump sumn}
    top_a {4.8 topn topp}
    top_b {8.0 topp topn}
}

proc strip_x {i key} {
    global strips
    set x [column_x $i]
    set offset [lindex [dict get $strips $key] 0]
    return [expr {$x < 0 ? $x - $offset : $x + $offset}]
}

proc strip_net {i key} {
    global strips
    set nets [lrange [dict get $strips $key] 1 2]
    return [lindex $nets [expr {[column_x $i] < 0}]]
}

proc strip_key {i net} {
    global strips
    foreach key [dict keys $strips] {
        if {[strip_net $i $key] eq $net} {
            return $key
        }
    }
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Place the units and the dummy ring
# Narrow the top-plate contact to the middle of each unit, since a via4
# cannot stand on a MIM contact, and cover the plate with m4 of its own.
set unit [device sky130_fd_pr__cap_mim_m3_1 w 5.44 l 5.44 ccov 35]
set count(p) 0
set count(n) 0
set count(dummy) 0
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set x [column_x $i]
        set y [row_y $j]
        set left [expr {$x < 0}]
        set origin [expr {$left ? $x + $capm_offset : $x - $capm_offset}]
        set dummy [expr {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1}]
        if {$dummy} {
            set side dummy
            set name CD[incr count(dummy)]
        } else {
            set letter [string index [lindex $pattern [expr {$rows - 2 - $j}]] [expr {$i - 1}]]
            set side [string tolower $letter]
            set name C[string toupper $side][incr count($side)]
        }
        place $unit $name $origin $y $left
        set site($i,$j) $side
    }
}

# Tie both plates of every dummy to one m4 ring
proc mirror_rect {layer x y x0 y0 x1 y1} {
    if {$x < 0} {
        rect $layer [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]
    } else {
        rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

set first_x [column_x 0]
set last_x [column_x [expr {$columns - 1}]]
set first_y [row_y 0]
set last_y [row_y [expr {$rows - 1}]]
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        if {$site($i,$j) eq "dummy"} {
            mirror_rect m4 [column_x $i] [row_y $j] -2.525 -2.525 3.9 2.525
        }
    }
}
foreach y [list $first_y $last_y] {
    rect m4 $first_x [expr {$y - 0.5}] $last_x [expr {$y + 0.5}]
}
foreach x [list $first_x $last_x] {
    rect m4 [expr {$x - 0.5}] $first_y [expr {$x + 0.5}] $last_y
}

# Join each unit to the strips of its own side
for {set j 1} {$j < $rows - 1} {incr j} {
    for {set i 1} {$i < $columns - 1} {incr i} {
        set side $site($i,$j)
        set x [column_x $i]
        set y [row_y $j]
        rect m4 [expr {$x - 2.525}] [expr {$y - 2.525}] [expr {$x + 2.525}] [expr {$y + 2.525}]
        mirror_rect m4 $x $y 3.88 -0.7 8.8 0.7
        via4 [strip_x $i [strip_key $i sum$side]] $y
        via4 [strip_x $i [strip_key $i top$side]] $y
    }
}

# Buses below and above the array, near and far
set bus(sum_a) {-5.6 -3.6}
set bus(sum_b) {-8.4 -6.4}
set bus(top_a) {67.6 69.6}
set bus(top_b) {70.4 72.4}

# Run the strips from the units to their buses
set top_unit [row_y [expr {$rows - 2}]]
set bottom_unit [row_y 1]
for {set i 1} {$i < $columns - 1} {incr i} {
    foreach key [dict keys $strips] {
        set x [strip_x $i $key]
        lassign $bus($key) y0 y1
        if {[string match sum* $key]} {
            rect m5 [expr {$x - 0.8}] $y0 [expr {$x + 0.8}] [expr {$top_unit + 0.8}]
        } else {
            rect m5 [expr {$x - 0.8}] [expr {$bottom_unit - 0.8}] [expr {$x + 0.8}] $y1
        }
        via4 $x [expr {($y0 + $y1) / 2.0}]
    }
}

# Cross the near and far buses at the axis
# The near bus of the left half becomes the far bus of the right half, so
# one net changes layer there; this is the only place where the halves
# are not mirror images.
proc crossover {near far} {
    lassign $near n0 n1
    lassign $far f0 f1
    rect m4 -0.5 [expr {min($n0, $f0)}] 0.5 [expr {max($n1, $f1)}]
    rect m5 -2.4 [expr {min($n0, $f0)}] -0.8 [expr {max($n1, $f1)}]
    rect m5 -2.4 $f0 2.4 $f1
    via4 -1.6 [expr {($n0 + $n1) / 2.0}]
    via4 1.6 [expr {($f0 + $f1) / 2.0}]
}

# Draw a bus from an outer x to its end at the crossover
proc bus_line {key x} {
    global bus
    lassign $bus($key) y0 y1
    set near [string match *_a $key]
    if {$x < 0} {
        set end [expr {$near ? -0.9 : 0.5}]
        rect m4 $x $y0 $end $y1
    } else {
        set end [expr {$near ? -0.5 : 0.9}]
        rect m4 $end $y0 $x $y1
    }
}

crossover $bus(sum_a) $bus(sum_b)
crossover $bus(top_a) $bus(top_b)
set outer [expr {[strip_x 1 top_b] - 0.8}]
foreach key {sum_a sum_b top_a top_b} {
    bus_line $key $outer
    bus_line $key [expr {-$outer}]
}

# Bottom-plate switches, mirrored about the axis
set switch_x 12.0
set switch_y -12.5
set rail(vcmi) {-18.7 -18.1}
set rail(phi1e) {-19.9 -19.3}
set rail(vss) {-21.1 -20.5}
set bottom_plate [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 0]
foreach {name x} [list MBSP [expr {-$switch_x}] MBSN $switch_x] {
    set y $switch_y
    place $bottom_plate $name $x $y [expr {$x < 0}]

    # Join the two gates, whose contacts alternate ends
    mirror_rect m1 $x $y 0.095 2.66 1.36 2.89
    mirror_rect m1 $x $y 1.0 -4.4 1.36 2.89
    mirror_rect m1 $x $y -0.385 -3.3 1.36 -3.0
    mirror_rect m1 $x $y -0.385 -3.3 -0.095 -2.66
    foreach layer {m1 m2 m3} {
        mirror_rect $layer $x $y 0.94 -4.46 1.42 -3.94
    }
    mirror_rect via1 $x $y 1.04 -4.36 1.32 -4.04
    mirror_rect via2 $x $y 1.04 -4.36 1.32 -4.04
    mirror_rect m3 $x $y 0.98 [expr {[lindex $rail(phi1e) 0] - $y}] 1.38 -4.04

    # Take the middle diffusion up to the near sum bus on m3
    lassign $bus(sum_a) y0 y1
    set bus_y [expr {($y0 + $y1) / 2.0}]
    mirror_rect m1 $x $y -0.13 -2.3 0.13 2.3
    mirror_rect via1 $x $y -0.13 -2.2 0.13 2.2
    mirror_rect m2 $x $y -0.14 -2.3 0.14 2.3
    mirror_rect via2 $x $y -0.14 -2.2 0.14 2.2
    mirror_rect m3 $x $y -0.2 -2.25 0.2 [expr {$bus_y - $y}]
    mirror_rect m3 $x $y -0.26 [expr {$bus_y - $y - 0.26}] 0.26 [expr {$bus_y - $y + 0.26}]
    mirror_rect via3 $x $y -0.16 [expr {$bus_y - $y - 0.16}] 0.16 [expr {$bus_y - $y + 0.16}]

    # Join the outer diffusions down to vcmi on m2
    foreach x0 {-0.61 0.35} {
        mirror_rect m1 $x $y $x0 -2.3 [expr {$x0 + 0.26}] 2.3
        mirror_rect via1 $x $y $x0 -2.2 [expr {$x0 + 0.26}] 2.2
        mirror_rect m2 $x $y $x0 -3.9 [expr {$x0 + 0.26}] 2.3
    }
    mirror_rect m2 $x $y -0.61 -3.9 0.61 -3.6
    mirror_rect m2 $x $y -0.2 [expr {[lindex $rail(vcmi) 0] - $y}] 0.2 -3.6

    # Tap the substrate beside the device
    mirror_rect psd $x $y 1.9 -2.6 2.4 2.6
    mirror_rect psc $x $y 2.065 -2.4 2.235 2.4
    mirror_rect li $x $y 2.065 -2.48 2.235 2.48
    mirror_rect m1 $x $y 2.005 [expr {[lindex $rail(vss) 0] - $y}] 2.295 2.4
    mirror_rect mcon $x $y 2.065 -2.3 2.235 2.3
}

# Rails below the switches
lassign $rail(vcmi) y0 y1
rect m2 [expr {-$switch_x - 0.2}] $y0 [expr {$switch_x + 0.2}] $y1
lassign $rail(phi1e) y0 y1
rect m3 [expr {-$switch_x - 1.4}] $y0 [expr {$switch_x + 1.4}] $y1
lassign $rail(vss) y0 y1
rect m1 -40 $y0 40 $y1

# Tie the dummy ring to vss at its lower corners
foreach x [list $first_x $last_x] {
    rect m4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $first_y
    stack m1 m4 [expr {$x - 0.2}] [expr {$y0 + 0.1}] [expr {$x + 0.2}] [expr {$y1 - 0.1}]
}

# Bootstrapped switches, p side left of the array and n side mirrored
set edge 88.0
set trunk 40.0
set north(vdd) {82.0 83.0}
set north(phi1) {84.0 84.6}
set north(phi1_n) {85.4 86.0}
set north(phi2) {86.8 87.4}
set north(phi2_n) {88.2 88.8}
set input(p) [bootswitch inp 16 4 20 inp topp phi1 phi1_n -78 34 0]
set input(n) [bootswitch inn 16 4 20 inn topn phi1 phi1_n 44 34 1]
set flip(p) [bootswitch fap 6 2 19 outp topp phi2 phi2_n -74 -12 0]
set flip(n) [bootswitch fan 6 2 19 outn topn phi2 phi2_n 44 -12 1]

# Draw a rectangle from any two corners
proc span {layer xa ya xb yb} {
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

foreach side {p n} {
    set out [expr {$side eq "p" ? -1 : 1}]

    # Take the top plate of both switches to a trunk beside the array
    lassign $bus(top_a) y0 y1
    set low [lindex [dict get $flip($side) top] 2]
    span m4 [expr {$out * $trunk}] $low [expr {$out * ($trunk + 2.0)}] $y1
    span m4 [expr {$out * $trunk}] $y0 [expr {$out * 28.0}] $y1
    foreach switch [list $input($side) $flip($side)] {
        lassign [dict get $switch top] layer x0 y0 x1 y1
        set inner [expr {$out < 0 ? $x1 : $x0}]
        span $layer [expr {$inner - $out * 0.5}] $y0 [expr {$out * ($trunk + 0.6)}] $y1
        stack $layer m4 [expr {$out * ($trunk + 1.6)}] [expr {$y0 + 0.3}] \
            [expr {$out * ($trunk + 0.6)}] [expr {$y1 - 0.3}]
    }
}

# Join a switch's edge rectangle to a rail across the metal between
proc reach {join layer x0 x1 y} {
    lassign $join from jx0 jy0 jx1 jy1
    set up [expr {$y > $jy1}]
    set ya [expr {$up ? $jy0 : $jy1}]
    span $from $x0 $ya $x1 [expr {$up ? $y + 0.3 : $y - 0.3}]
    if {$from ne $layer} {
        stack $layer $from [expr {$x0 + 0.1}] [expr {$y - 0.15}] [expr {$x1 - 0.1}] [expr {$y + 0.15}]
    }
}

proc middle {pair} {
    lassign $pair a b
    return [expr {($a + $b) / 2.0}]
}

set outer_channel {80.0 81.5 83.0 84.5}
foreach side {p n} {
    set out [expr {$side eq "p" ? -1 : 1}]
    set upper $input($side)
    set lower $flip($side)
    set gap0 [lindex [dict get $lower bbox] 3]
    set gap1 [lindex [dict get $upper bbox] 1]

    # Bring the tracked terminals out to the cell edge
    foreach switch [list $upper $lower] {
        lassign [dict get $switch tracked] layer x0 y0 x1 y1
        span $layer [expr {$out < 0 ? $x1 : $x0}] $y0 [expr {$out * $edge}] $y1
    }

    # Run the upper switch's supply and phases straight up to the rails
    foreach {net rail_name} {vdd vdd phase phi1 phase_n phi1_n} {
        set join [dict get $upper $net]
        lassign $join layer x0 y0 x1 y1
        reach $join m3 $x0 $x1 [middle $north($rail_name)]
    }

    # Run the lower switch's through the gap and up the outer channel
    set track $gap0
    foreach {net rail_name channel} {vdd vdd 1 phase phi2 2 phase_n phi2_n 3} {
        set join [dict get $lower $net]
        lassign $join layer x0 y0 x1 y1
        set track [expr {$track + 0.9}]
        set x [expr {$out * [lindex $outer_channel $channel]}]
        reach $join m3 $x0 $x1 $track
        span m3 [expr {($x0 + $x1) / 2.0}] [expr {$track - 0.3}] $x [expr {$track + 0.3}]
        span m2 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {[middle $north($rail_name)] + 0.3}]
        stack m2 m3 [expr {$x - 0.2}] [expr {$track - 0.15}] [expr {$x + 0.2}] [expr {$track + 0.15}]
        stack m2 m3 [expr {$x - 0.2}] [expr {[middle $north($rail_name)] - 0.15}] \
            [expr {$x + 0.2}] [expr {[middle $north($rail_name)] + 0.15}]
    }

    # Take both switches' vss down to the rail below
    set join [dict get $upper vss]
    lassign $join layer x0 y0 x1 y1
    set track [expr {$gap1 - 0.9}]
    set x [expr {$out * [lindex $outer_channel 0]}]
    reach $join m3 $x0 $x1 $track
    span m3 [expr {($x0 + $x1) / 2.0}] [expr {$track - 0.3}] $x [expr {$track + 0.3}]
    span m2 [expr {$x - 0.3}] [middle $rail(vss)] [expr {$x + 0.3}] [expr {$track + 0.3}]
    stack m2 m3 [expr {$x - 0.2}] [expr {$track - 0.15}] [expr {$x + 0.2}] [expr {$track + 0.15}]
    stack m1 m2 [expr {$x - 0.2}] [expr {[middle $rail(vss)] - 0.15}] \
        [expr {$x + 0.2}] [expr {[middle $rail(vss)] + 0.15}]
    set join [dict get $lower vss]
    lassign $join layer x0 y0 x1 y1
    reach $join m1 $x0 $x1 [middle $rail(vss)]
}

# Rails above the switches
foreach name [array names north] {
    lassign $north($name) y0 y1
    rect m3 [expr {-$edge + 2.0}] $y0 [expr {$edge - 2.0}] $y1
}
lassign $rail(vss) y0 y1
rect m1 [expr {-$edge + 6.0}] $y0 [expr {$edge - 6.0}] $y1

# Label the ports and the probed plates
set ports {vdd vss inp inn outp outn sump sumn vcmi phi1 phi1_n phi1e phi2 phi2_n}
proc port_number {name} {
    global ports
    return [expr {[lsearch $ports $name] + 1}]
}
lassign $bus(sum_a) y0 y1
tag sump m4 -27 $y0 -26 $y1 [port_number sump]
tag sumn m4 26 $y0 27 $y1 [port_number sumn]
lassign $bus(top_a) y0 y1
tag topp m4 -27 $y0 -26 $y1
tag topn m4 26 $y0 27 $y1
lassign $rail(vcmi) y0 y1
tag vcmi m2 -1 $y0 1 $y1 [port_number vcmi]
lassign $rail(phi1e) y0 y1
tag phi1e m3 -1 $y0 1 $y1 [port_number phi1e]
lassign $rail(vss) y0 y1
tag vss m1 -1 $y0 1 $y1 [port_number vss]
foreach name [array names north] {
    lassign $north($name) y0 y1
    tag $name m3 -1 $y0 1 $y1 [port_number $name]
}
foreach side {p n} {
    set out [expr {$side eq "p" ? -1 : 1}]
    foreach switch [list $input($side) $flip($side)] net {in out} {
        lassign [dict get $switch tracked] layer x0 y0 x1 y1
        tag $net$side $layer [expr {$out * ($edge - 1.0)}] $y0 [expr {$out * $edge}] $y1 \
            [port_number $net$side]
    }
}

# Write the layout
select top cell
gds write build/layout/sampler.gds
quit -noprompt
