# Bias leaf layout

source [file join [file dirname [info script]] devices.tcl]

# Devices: model, finger width, length, fingers, drain, gate, source
# Multi-finger devices are drawn with the width of one finger.
array set device {
    MPD   {pfet_01v8 1 0.5 1 pd enable vdd}
    MND   {nfet_01v8 0.5 0.5 1 pd enable vss}
    MPR   {pfet_01v8 1 0.5 1 range_n range vdd}
    MNR   {nfet_01v8 0.5 0.5 1 range_n range vss}
    MNSW  {nfet_01v8_lvt 1 0.5 1 vn enable iref}
    MNK   {nfet_01v8 0.5 0.5 1 vn pd vss}
    MNSWF {nfet_01v8_lvt 1 0.5 1 vn_full range_n vn}
    MNKF  {nfet_01v8 0.5 0.5 1 vn_full range vss}
    MNKF2 {nfet_01v8 0.5 0.5 1 vn_full pd vss}
    MPK   {pfet_01v8 1 0.5 1 vp enable vdd}
    MPSWF {pfet_01v8_lvt 2 0.5 1 vp_full range vp}
    MPKF  {pfet_01v8 1 0.5 1 vp_full range_n vdd}
    MPKF2 {pfet_01v8 1 0.5 1 vp_full enable vdd}
    MNB   {nfet_01v8 2 8 1 vnc vnc vss}
    MNKC  {nfet_01v8 0.5 0.5 1 vnc pd vss}
    MPBD  {pfet_01v8_lvt 4 8 2 vpc vpc vdd}
    MPKC  {pfet_01v8 1 0.5 1 vpc enable vdd}
    MSC1  {nfet_01v8 4 0.5 2 ibias_p1 vnc s1}
    MSC2  {nfet_01v8 4 0.5 1 ibias_p2 vnc s2}
    MQC1  {pfet_01v8_lvt 8 0.5 4 ibias_n1 vpc q1}
    MQC2  {pfet_01v8_lvt 8 0.5 1 ibias_n2 vpc q2}
    MVC   {pfet_01v8_lvt 4 0.5 2 vcmi vpc qv}
    MVK   {nfet_01v8 1 0.5 1 vcmi pd vss}
    MVPQ  {pfet_01v8 1 0.5 1 qv enable vdd}
}

# Mirror units
foreach suffix {a b c d} {
    set device(MN0$suffix) {nfet_01v8 1 2 1 iref iref vss}
}
foreach suffix {a b c d e f g h} {
    set device(MN1$suffix) {nfet_01v8 1 2 1 vp vn vss}
    set device(MP0$suffix) {pfet_01v8_lvt 4 2 1 vp vp vdd}
}
foreach name {MN2 MN2b} {
    set device($name) {nfet_01v8 1 2 1 vpc vn vss}
}
foreach name {MPB MPBb} {
    set device($name) {pfet_01v8_lvt 4 2 1 vnc vp vdd}
}
foreach suffix {a b c d e f g h} {
    set gate [expr {$suffix in {a e} ? "vn" : "vn_full"}]
    set device(MS1$suffix) [list nfet_01v8 1 2 1 s1 $gate vss]
}
foreach suffix {a b c d} {
    set gate [expr {$suffix eq "a" ? "vn" : "vn_full"}]
    set device(MS2$suffix) [list nfet_01v8 1 2 1 s2 $gate vss]
}
foreach suffix {a b c d e f g h i j k l m n o p} {
    set gate [expr {$suffix in {a e i m} ? "vp" : "vp_full"}]
    set device(MQ1$suffix) [list pfet_01v8_lvt 4 2 1 q1 $gate vdd]
}
foreach suffix {a b c d} {
    set gate [expr {$suffix eq "a" ? "vp" : "vp_full"}]
    set device(MQ2$suffix) [list pfet_01v8_lvt 4 2 1 q2 $gate vdd]
}
foreach index {1 2 3 4 5 6 7 8} {
    set device(MV$index) {pfet_01v8_lvt 4 2 1 qv vp vdd}
}

# Dummies, every terminal on the body's rail
foreach index {1 2} {
    set device(DN$index) {nfet_01v8 1 2 1 vss vss vss}
}
foreach index {3 4 5 6} {
    set device(DP$index) {pfet_01v8_lvt 4 2 1 vdd vdd vdd}
}

# Rows from south to north, with the gap between guard rings. Each mirror
# row is interdigitated, with a dummy at either end.
set rows {
    {0.6 {DN1 MN1a MS1a MN0a MS1b MN1b MS2a MN1c MS1c MN0b MS2b MN1d MN2
          MN2b MN1e MS2c MN0c MS1d MN1f MS1e MS2d MN1g MS1f MN0d MS1g MN1h MS1h DN2}}
    {1.0 {MND MNR MNK MNKF MNKF2 MNKC MVK MNSW MNSWF MNB MSC1 MSC2}}
    {1.0 {MPD MPR MPK MPKF MPKF2 MPKC MVPQ MPSWF MPBD MQC1 MQC2 MVC}}
    {0.6 {DP3 MQ1a MP0a MQ1b MV1 MQ1c MP0b MQ1d MV2 MQ2a MPB MQ2b MV3
          MQ1e MP0c MQ1f MV4 MQ1g MP0d MQ1h DP4}}
    {0.6 {DP5 MQ1i MP0e MQ1j MV5 MQ1k MP0f MQ1l MV6 MQ2c MPBb MQ2d MV7
          MQ1m MP0g MQ1n MV8 MQ1o MP0h MQ1p DP6}}
}

# Routing grid, with m3 tracks east-west and m2 risers north-south
set track_pitch 1.0
set track_width 0.5
set riser_width 0.28
set west 2.0

load bias
snap internal

# Place the rows
set base 0.0
set row_index 0
foreach row $rows {
    lassign $row gap names
    incr row_index

    # Find the row's height and its nets in channel order
    set half 0.0
    set gate_nets {}
    set strip_nets {}
    foreach name $names {
        lassign $device($name) model w l nf drain gate source
        set pfet [string match pfet* $model]
        set half [expr {max($half, $w / 2.0 + ($pfet ? 0.915 : 0.87))}]
        if {$gate ni $gate_nets} {
            lappend gate_nets $gate
        }
        foreach net [list [body_net $model] $source $drain] {
            if {$net ni $strip_nets} {
                lappend strip_nets $net
            }
        }
    }
    lassign [row_tracks $base $half $gate_nets $strip_nets] centre strip_bottom

    # Place each device and run its risers to the tracks
    set x $west
    foreach name $names {
        lassign $device($name) model w l nf drain gate source
        set pitch [expr {$l + 0.29}]
        set ring [expr {$nf * $pitch / 2.0 + 0.655}]
        set unit [transistor $name $model $w $l $nf [expr {$x + $ring}] $centre]
        set x [expr {$x + 2 * $ring + $gap}]

        join_unit $unit $row_index [list $drain $gate $source [body_net $model]] $l
    }

    # Cover a p-channel row with one n-well
    if {[string match pfet* [lindex $device([lindex $names 0]) 0]]} {
        rect nwell [expr {$west - 0.18}] [expr {$centre - $half - 0.18}] \
            [expr {$x - $gap + 0.18}] [expr {$centre + $half + 0.18}]
    }

    # Record the tracks
    channel gate$row_index $base $gate_nets
    set base [expr {[channel strip$row_index $strip_bottom $strip_nets] + 0.8}]
}

# Capacitors and the vcmi resistor
set cap_nets {vss vcmi s1 s2 pd}
foreach net $cap_nets index [lsearch -all $cap_nets *] {
    set cap_track($net) [expr {$base + ($index + 0.5) * $track_pitch}]
}
set cap_bottom [expr {$base + [llength $cap_nets] * $track_pitch + 1.6}]

# Place one capacitor, its bottom plate on vss, and return its east edge
proc capacitor {name side net x} {
    global cap_bottom
    lindex [mim $name $side $net vss $x $cap_bottom cap_track caps] 0
}

# Resistor segments in one poly snake
# The kit's generator joins the segments in poly, so the resistor keeps one
# pair of contact heads, as in the schematic. It draws no metal on the
# heads in this form, so they are contacted here.
proc resistor {name segments length x} {
    global cap_bottom
    set cell [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $length nx $segments snake 1 viagl 100]
    set ring_x [expr {($segments - 1) * 0.415 + 0.825}]
    set ring_y [expr {$length / 2.0 + 0.65}]
    set centre_x [expr {$x + $ring_x}]
    set centre_y [expr {$cap_bottom + $ring_y}]
    place $cell $name $centre_x $centre_y

    # Contact the heads and drop them to their tracks
    set head_y [expr {$centre_y - $length / 2.0 + 1.08}]
    foreach side {-1 1} net {vss vcmi} {
        set head_x [expr {$centre_x + $side * ($segments - 1) * 0.415}]
        rect mcon [expr {$head_x - 0.085}] [expr {$head_y - 0.85}] \
            [expr {$head_x + 0.085}] [expr {$head_y + 0.85}]
        rect m1 [expr {$head_x - 0.13}] [expr {$head_y - 0.9}] \
            [expr {$head_x + 0.13}] [expr {$head_y + 0.9}]
        via m1 $head_x $head_y
        riser $head_x $head_y $net
    }

    # Tie the guard ring to vss
    set ring_via_x [expr {$centre_x - $ring_x + 0.085}]
    set ring_via_y [expr {$centre_y - $ring_y + 0.27}]
    via m1 $ring_via_x $ring_via_y
    riser $ring_via_x $ring_via_y vss
    return [expr {$x + 2 * $ring_x}]
}

# Drop an m2 riser to a track of the capacitor channel
proc riser {x y net} {
    global cap_track riser_width
    set track $cap_track($net)
    rect m2 [expr {$x - $riser_width / 2}] [expr {$track - 0.185}] \
        [expr {$x + $riser_width / 2}] $y
    via m2 $x $track
    land caps $net $x
}

# Keep each plate 1.34 um from the next capacitor's bottom plate
set x $west
set x [expr {[capacitor CPD 3 pd $x] + 1.5}]
set x [expr {[capacitor CS1 8.5 s1 $x] + 1.5}]
set x [expr {[capacitor CS2 8.5 s2 $x] + 1.5}]
set x [expr {[capacitor CV1 20 vcmi $x] + 1.0}]

# Draw four segments of 5.32 um, which Magic extracts as one 17.51 um body
# because the heads and bends are not counted
set x [expr {[resistor RV 4 5.32 $x] + 1.0}]
capacitor CV2 20 vcmi $x
channel caps $base $cap_nets

# Spines west of the rows, one for each net
set ports {vdd vss iref range enable ibias_p1 ibias_p2 ibias_n1 ibias_n2 vcmi}
set nets [lsort [array names tracks]]
foreach net $nets index [lsearch -all $nets *] {
    set spine_x [expr {$west - 1.5 - $index * $track_pitch}]
    set low 1e9
    set high -1e9
    foreach entry $tracks($net) {
        set y [lindex $entry 0]
        set east [lindex $entry end]
        rect m3 [expr {$spine_x - 0.25}] [expr {$y - $track_width / 2}] \
            [expr {$east + 0.25}] [expr {$y + $track_width / 2}]
        via m2 $spine_x $y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect m2 [expr {$spine_x - 0.2}] [expr {$low - 0.185}] \
        [expr {$spine_x + 0.2}] [expr {$high + 0.185}]
    tag $net m2 [expr {$spine_x - 0.2}] $low [expr {$spine_x + 0.2}] [expr {$low + 0.4}] \
        [expr {[lsearch $ports $net] + 1}]
}

# Write the layout
select top cell
gds write build/layout/bias.gds
quit -noprompt
