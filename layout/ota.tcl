# OTA leaf layout

source [file join [file dirname [info script]] devices.tcl]

# Devices: model, finger width, length, fingers, drain, gate, source, body
# Multi-finger devices are drawn with the width of one finger.
array set device {
    MFLYCMP   {nfet_01v8 0.84 0.15 1 flyoutp phi1b vcm vss}
    MFLYOUTP  {nfet_01v8 0.84 0.15 1 flyoutp phi2b cmsense_p vss}
    MFLYREFP  {nfet_01v8_lvt 1 0.15 1 flyctlp phi1c cmref vss}
    MFLYCTLP  {nfet_01v8_lvt 1 0.15 1 flyctlp phi2c cmfb vss}
    MFLYCMN   {nfet_01v8 0.84 0.15 1 flyoutn phi1b vcm vss}
    MFLYOUTN  {nfet_01v8 0.84 0.15 1 flyoutn phi2b cmsense_n vss}
    MFLYREFN  {nfet_01v8_lvt 1 0.15 1 flyctln phi1c cmref vss}
    MFLYCTLN  {nfet_01v8_lvt 1 0.15 1 flyctln phi2c cmfb vss}
    MRESET    {nfet_01v8 1 0.15 1 outp phi1b outn vss}
    MTIEP     {nfet_01v8 0.5 0.15 1 outp phi1b vcm vss}
    MTIEN     {nfet_01v8 0.5 0.15 1 outn phi1b vcm vss}
    MHOLDP    {nfet_01v8 1 0.15 1 outp phi2p vcm vss}
    MHOLDN    {nfet_01v8 1 0.15 1 outn phi2p vcm vss}
    MN2BIAS   {nfet_01v8 8 2 1 ibias_n2 ibias_n2 vss vss}
    MNCBIAS   {nfet_01v8 1 3 1 ncascode ncascode ncbias_s vss}
    MNCBIASEN {nfet_01v8 2 0.15 1 ncbias_s enable vss vss}
    MREFN     {nfet_01v8 4.4 2 1 cmref cmref vss vss}
    MPCHN1    {nfet_01v8 0.5 0.15 1 hold_n precharge hold_n_s vss}
    MPCHN2    {nfet_01v8 0.5 0.15 1 hold_n_s enable vss vss}
    MPCHN3    {nfet_01v8 0.5 0.15 1 hold hold_n vss vss}
    MCMTIE    {nfet_01v8_lvt 1 0.15 1 cmfb hold cmref vss}
    MPDINVN   {nfet_01v8 0.5 0.5 1 powerdown enable vss vss}
    MDLYN     {nfet_01v8 0.42 0.5 1 delayed powerdown dlys vss}
    MDLYS     {nfet_01v8 0.42 8 1 dlys vdd vss vss}
    MLATEN    {nfet_01v8 0.5 0.5 1 pulldown delayed vss vss}
    MPDOUTP   {nfet_01v8 0.42 2 1 outp pulldown vss vss}
    MPDOUTN   {nfet_01v8 0.42 2 1 outn pulldown vss vss}
    MPDCMFB   {nfet_01v8 1 0.15 1 cmfb powerdown vss vss}
    MPDREF    {nfet_01v8 0.5 0.5 1 cmref powerdown vss vss}
    MPDN1     {nfet_01v8 0.5 0.5 1 ibias_n1 powerdown vss vss}
    MPDN2     {nfet_01v8 0.5 0.5 1 ibias_n2 powerdown vss vss}
    MPDNCAS   {nfet_01v8 1 0.5 1 vdd powerdown ncascode vss}
    MPDFOLDP  {nfet_01v8 0.42 0.15 1 foldp powerdown vss vss}
    MPDFOLDN  {nfet_01v8 0.42 0.15 1 foldn powerdown vss vss}
    MPCBIAS   {pfet_01v8 4 1 2 pcascode pcascode pcbias_s vdd}
    MPCBIASEN {pfet_01v8 4 0.15 1 pcbias_s powerdown vdd vdd}
    MPCHP1    {pfet_01v8 1 0.15 1 hold_n precharge vdd vdd}
    MPCHP2    {pfet_01v8 1 0.15 1 hold_n enable vdd vdd}
    MPCHP3    {pfet_01v8 1 0.15 1 hold hold_n vdd vdd}
    MPDINVP   {pfet_01v8 1 0.5 1 powerdown enable vdd vdd}
    MDLYP     {pfet_01v8 1 0.5 1 delayed powerdown vdd vdd}
    MLATEP    {pfet_01v8 1 0.5 1 pulldown delayed vdd vdd}
    MPDPCAS   {pfet_01v8 1 0.5 1 vss delayed pcascode vdd}
    MPDP1     {pfet_01v8 1 0.5 1 ibias_p1 enable vdd vdd}
    MPDP2     {pfet_01v8 1 0.5 1 ibias_p2 enable vdd vdd}
    MPBIASa   {pfet_01v8 6 0.5 2 ibias_p1 ibias_p1 vdd vdd}
    MPBIASb   {pfet_01v8 6 0.5 2 ibias_p1 ibias_p1 vdd vdd}
    MREFP     {pfet_01v8 6 0.5 2 cmref ibias_p1 vdd vdd}
    MP2BIAS   {pfet_01v8 6 0.5 2 ibias_p2 ibias_p2 vdd vdd}
    MNCSOURCE {pfet_01v8 6 0.5 2 ncascode ibias_p2 vdd vdd}
}

# Units of the matched devices
foreach suffix {a b c d} {
    set device(MINP$suffix) {pfet_01v8_lvt 8 0.75 4 foldn inp tail tail}
    set device(MINN$suffix) {pfet_01v8_lvt 8 0.75 4 foldp inn tail tail}
    set device(MNBIAS$suffix) {nfet_01v8 6 3 1 ibias_n1 ibias_n1 vss vss}
    set device(MPCSINK$suffix) {nfet_01v8 6 3 1 pcascode ibias_n1 vss vss}
}
foreach suffix {a b c d e f} {
    set device(MTOPP$suffix) {pfet_01v8 6 0.5 4 sourcep ibias_p1 vdd vdd}
    set device(MTOPN$suffix) {pfet_01v8 6 0.5 4 sourcen ibias_p1 vdd vdd}
    set device(MSINKCP$suffix) {nfet_01v8 4 2 1 foldp cmfb vss vss}
    set device(MSINKCN$suffix) {nfet_01v8 4 2 1 foldn cmfb vss vss}
}
foreach index {1 2 3 4 5 6 7 8 9 10 11 12} {
    set device(MTAIL$index) {pfet_01v8 6 0.5 4 tail ibias_p1 vdd vdd}
}
foreach index {1 2 3 4 5 6 7 8 9 10} {
    set device(MPCASP$index) {pfet_01v8 8 1 4 outp pcascode sourcep vdd}
    set device(MPCASN$index) {pfet_01v8 8 1 4 outn pcascode sourcen vdd}
}
for {set index 1} {$index <= 19} {incr index} {
    set device(MNCASP$index) {nfet_01v8 8 1.5 1 outp ncascode foldp vss}
    set device(MNCASN$index) {nfet_01v8 8 1.5 1 outn ncascode foldn vss}
}
for {set index 1} {$index <= 17} {incr index} {
    set device(MSINKP$index) {nfet_01v8 6 3 1 foldp ibias_n1 vss vss}
    set device(MSINKN$index) {nfet_01v8 6 3 1 foldn ibias_n1 vss vss}
}

# Dummies, every terminal on the body's net
foreach index {1 2 3 4} {
    set device(DI$index) {pfet_01v8_lvt 8 0.75 4 tail tail tail tail}
}
foreach index {1 2 3 4} {
    set device(DT$index) {pfet_01v8 6 0.5 4 vdd vdd vdd vdd}
}
foreach index {1 2} {
    set device(DC$index) {pfet_01v8 8 1 4 vdd vdd vdd vdd}
    set device(DN$index) {nfet_01v8 8 1.5 1 vss vss vss vss}
    set device(DS$index) {nfet_01v8 6 3 1 vss vss vss vss}
    set device(DK$index) {nfet_01v8 4 2 1 vss vss vss vss}
}

# Name runs of units
proc series {prefix first last} {
    set names {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

proc alternate {west east count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names $west$index $east$index
    }
    return $names
}

# Rows from south to north, with the gap between guard rings. Every row is
# centred on the cell's vertical axis. The switch row and the matched rows
# are mirrored about it, p side to the west.
set rows [list \
    {0.6 {MFLYCMP MFLYOUTP MFLYREFP MFLYCTLP MTIEP MHOLDP MRESET
          MHOLDN MTIEN MFLYCTLN MFLYREFN MFLYOUTN MFLYCMN}} \
    {0.6 {MPDOUTP MN2BIAS MPDN2 MNCBIAS MNCBIASEN MPDNCAS MPCHN1 MPCHN2 MPCHN3
          MCMTIE MPDCMFB MREFN MPDREF MPDN1 MPDINVN MDLYN MDLYS MLATEN MPDOUTN}} \
    [list 0.6 [concat DK1 MSINKCPa MSINKCNa MSINKCPb MSINKCNb MSINKCPc MSINKCNc \
          MNBIASa MPCSINKa MNBIASb MPCSINKb MPCSINKc MNBIASc MPCSINKd MNBIASd \
          MSINKCPd MSINKCNd MSINKCPe MSINKCNe MSINKCPf MSINKCNf DK2]] \
    [list 0.6 [concat DS1 [alternate MSINKP MSINKN 17] DS2]] \
    [list 0.6 [concat MPDFOLDP DN1 [series MNCASP 1 19] [series MNCASN 1 19] DN2 MPDFOLDN]] \
    {0.6 {DI1 MINPa MINNa MINNb MINPb DI2}} \
    {0.6 {DI3 MINNc MINPc MINPd MINNd DI4}} \
    [list 0.6 [concat DC1 [series MPCASP 1 10] [series MPCASN 1 10] DC2]] \
    {0.6 {DT1 MTOPPa MTOPNa MTOPPb MTOPNb MTOPPc MTOPNc MP2BIAS MNCSOURCE
          MTOPPd MTOPNd MTOPPe MTOPNe MTOPPf MTOPNf DT2}} \
    [list 0.6 [concat DT3 [series MTAIL 1 6] MPBIASa MREFP MPBIASb [series MTAIL 7 12] DT4]] \
    {1.0 {MPCHP1 MPCHP2 MPCHP3 MPDINVP MDLYP MLATEP MPCBIAS MPCBIASEN MPDPCAS MPDP1 MPDP2}} \
]

# Capacitors: side, top plate, bottom plate
foreach index {1 2 3 4 5 6 7} {
    set capacitor(COUT$index) {7.75 outp outn}
}
foreach index {8 9 10 11 12 13 14} {
    set capacitor(COUT$index) {7.75 outn outp}
}
foreach side {p n} {
    foreach index {1 2} {
        set capacitor(CSENSE[string toupper $side]$index) [list 5 cmfb cmsense_$side]
    }
    foreach index {1 2 3 4} {
        set capacitor(CFLY[string toupper $side]$index) [list 5 flyctl$side flyout$side]
    }
}
array set capacitor {
    CPCHS {3 hold_n_s vss}
    CHOLD {3 hold vss}
    CPDN  {3 powerdown vss}
    CDLY  {5 delayed vss}
}

# Capacitor rows, each unit mirrored by one of the other side about the
# axis, which is marked by a bar
set capacitor_rows [list \
    [concat [series COUT 1 7] | [series COUT 8 14]] \
    {CPCHS CHOLD CSENSEP1 CSENSEP2 CFLYP1 CFLYP2 CFLYP3 CFLYP4 |
     CFLYN4 CFLYN3 CFLYN2 CFLYN1 CSENSEN2 CSENSEN1 CPDN CDLY} \
]

# Routing grid, with m3 tracks east-west and m2 risers north-south
set track_pitch 1.0
set track_width 0.5
set riser_width 0.28
set capacitor_gap 1.5

load ota
snap internal

# Find a device's outline half-widths
proc outline {name} {
    global device
    lassign $device($name) model w l nf
    set pfet [string match pfet* $model]
    list [expr {$nf * ($l + 0.29) / 2.0 + 0.655}] [expr {$w / 2.0 + ($pfet ? 0.915 : 0.87)}]
}

# Place the rows, centred on x = 0
set base 0.0
set row_index 0
set west 0.0
foreach row $rows {
    lassign $row gap names
    incr row_index

    # Find the row's width, height and its nets in channel order
    set half 0.0
    set width [expr {-$gap}]
    set gate_nets {}
    set strip_nets {}
    foreach name $names {
        lassign $device($name) model w l nf drain gate source body
        lassign [outline $name] ring_x ring_y
        set half [expr {max($half, $ring_y)}]
        set width [expr {$width + 2 * $ring_x + $gap}]
        if {$gate ni $gate_nets} {
            lappend gate_nets $gate
        }
        foreach net [list $body $source $drain] {
            if {$net ni $strip_nets} {
                lappend strip_nets $net
            }
        }
    }
    lassign [row_tracks $base $half $gate_nets $strip_nets] centre strip_bottom

    # Place each device and run its risers to the tracks
    set start [expr {-$width / 2.0}]
    set west [expr {min($west, $start)}]
    set x $start
    foreach name $names {
        lassign $device($name) model w l nf drain gate source body
        set ring [lindex [outline $name] 0]
        set unit [transistor $name $model $w $l $nf [expr {$x + $ring}] $centre]
        set x [expr {$x + 2 * $ring + $gap}]

        join_unit $unit $row_index [list $drain $gate $source $body] $l short north 0.26
    }

    # Keep the input pair's extent for its gate spines
    if {"inp" in $gate_nets} {
        set pair_west $start
        set pair_east [expr {$x - $gap}]
    }

    # Cover a p-channel row with one n-well
    if {[string match pfet* [lindex $device([lindex $names 0]) 0]]} {
        rect nwell [expr {$start - 0.18}] [expr {$centre - $half - 0.18}] \
            [expr {$x - $gap + 0.18}] [expr {$centre + $half + 0.18}]
    }

    # Record the tracks
    channel gate$row_index $base $gate_nets
    set base [expr {[channel strip$row_index $strip_bottom $strip_nets] + 0.8}]
}

# Place one capacitor of the table and return its east edge
proc capacitor {channel name x bottom} {
    global capacitor
    lassign $capacitor($name) side top_net bottom_net
    lindex [mim $name $side $top_net $bottom_net $x $bottom plate_track $channel] 0
}

# Place the capacitor rows, each above its own channel
set row_index 0
foreach names $capacitor_rows {
    incr row_index
    set nets {}
    set width 0.0
    set tallest 0.0
    foreach name $names {
        if {$name eq "|"} {
            set west_width $width
            continue
        }
        lassign $capacitor($name) side top_net bottom_net
        set width [expr {$width + $side + 1.86 + $capacitor_gap}]
        set tallest [expr {max($tallest, $side)}]
        foreach net [list $top_net $bottom_net] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    array unset plate_track
    foreach net $nets index [lsearch -all $nets *] {
        set plate_track($net) [expr {$base + ($index + 0.5) * $track_pitch}]
    }
    set bottom [expr {$base + [llength $nets] * $track_pitch + 1.6}]

    # Keep each plate 1.34 um from the next capacitor's bottom plate
    set x [expr {$capacitor_gap / 2.0 - $west_width}]
    set west [expr {min($west, $x)}]
    foreach name [lsearch -all -inline -not -exact $names |] {
        set x [expr {[capacitor plates$row_index $name $x $bottom] + $capacitor_gap}]
    }
    channel plates$row_index $base $nets
    set base [expr {$bottom + $tallest + 2.0}]
}

# Spines west of the rows, one for each net
# The folding nodes take the spines next to the rows, so no other net's
# track crosses them on its way in. The inputs are the summing nodes in
# hold, so each takes a short spine beside the input pair instead, inp to
# the west and inn to the east.
set ports {vdd vss inp inn outp outn cmsense_p cmsense_n vcm ibias_p1 ibias_p2 ibias_n1 ibias_n2
    enable phi1b phi2b phi1c phi2c precharge phi2p}
set nets [concat {foldp foldn} [lsort [lsearch -all -inline -not -regexp \
    [array names tracks] {^(fold[pn]|inp|inn)$}]]]
foreach net $nets index [lsearch -all $nets *] {
    set spine_x($net) [expr {$west - 1.5 - $index * $track_pitch}]
}
set spine_x(inp) [expr {$pair_west - 1.0}]
set spine_x(inn) [expr {$pair_east + 1.0}]

foreach net [concat $nets {inp inn}] {
    set low 1e9
    set high -1e9
    foreach entry $tracks($net) {
        lassign $entry y near far
        set reach [expr {$net eq "inn" ? $near : $far}]
        rect m3 [expr {min($spine_x($net), $reach) - 0.25}] [expr {$y - $track_width / 2}] \
            [expr {max($spine_x($net), $reach) + 0.25}] [expr {$y + $track_width / 2}]
        via m2 $spine_x($net) $y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect m2 [expr {$spine_x($net) - 0.2}] [expr {$low - 0.185}] \
        [expr {$spine_x($net) + 0.2}] [expr {$high + 0.185}]
    tag $net m2 [expr {$spine_x($net) - 0.2}] $low [expr {$spine_x($net) + 0.2}] [expr {$low + 0.4}] \
        [expr {[lsearch $ports $net] + 1}]
}

# Write the layout
select top cell
gds write build/layout/ota.gds
quit -noprompt
