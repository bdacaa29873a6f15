# Clock generator leaf layout

source [file join [file dirname [info script]] devices.tcl]

# Devices: model, finger width, length, fingers, drain, gate, source
# Multi-finger devices are drawn with the width of one finger.

# Mode decode
array set device {
    MP1     {pfet_01v8 1 0.15 1 enable_n enable vdd}
    MN1     {nfet_01v8 0.5 0.15 1 enable_n enable vss}
    MP2     {pfet_01v8 1 0.15 1 run_p1 precharge vdd}
    MP3     {pfet_01v8 1 0.15 1 run_request enable_n run_p1}
    MN2     {nfet_01v8 0.5 0.15 1 run_request precharge vss}
    MN3     {nfet_01v8 0.5 0.15 1 run_request enable_n vss}
}

# Run and late enable holds
array set device {
    MPRUN1  {pfet_01v8 1 0.15 1 run_n_p1 run_request vdd}
    MPRUN2  {pfet_01v8 1 0.15 1 run_n clk run_n_p1}
    MPRUN3  {pfet_01v8 1 0.15 1 run_n run run_n_p1}
    MNRUN1  {nfet_01v8 0.5 0.15 1 run_n run_request vss}
    MNRUN2  {nfet_01v8 0.5 0.15 1 run_n run run_n_s}
    MNRUN3  {nfet_01v8 0.5 0.15 1 run_n_s clk vss}
    MPRUN4  {pfet_01v8 2 0.15 1 run run_n vdd}
    MNRUN4  {nfet_01v8 1 0.15 1 run run_n vss}
    MPLATE1 {pfet_01v8 1 0.15 1 late_n_p1 enable vdd}
    MPLATE2 {pfet_01v8 1 0.15 1 enable_late_n clk late_n_p1}
    MPLATE3 {pfet_01v8 1 0.15 1 enable_late_n enable_late late_n_p1}
    MNLATE1 {nfet_01v8 0.5 0.15 1 enable_late_n enable vss}
    MNLATE2 {nfet_01v8 0.5 0.15 1 enable_late_n enable_late late_n_s}
    MNLATE3 {nfet_01v8 0.5 0.15 1 late_n_s clk vss}
    MPLATE4 {pfet_01v8 1 0.15 1 enable_late enable_late_n vdd}
    MNLATE4 {nfet_01v8 0.5 0.15 1 enable_late enable_late_n vss}
}

# Clock gate
array set device {
    MP4     {pfet_01v8 1 0.15 1 clk_b enable_late vdd}
    MP5     {pfet_01v8 1 0.15 1 clk_b clk vdd}
    MN4     {nfet_01v8 1 0.15 1 clk_b enable_late clk_b_s}
    MN5     {nfet_01v8 1 0.15 1 clk_b_s clk vss}
    MP6     {pfet_01v8 1 0.15 1 clk_t clk_b vdd}
    MP7     {pfet_01v8 1 0.15 1 clk_t enable_late vdd}
    MN6     {nfet_01v8 1 0.15 1 clk_t clk_b clk_t_s}
    MN7     {nfet_01v8 1 0.15 1 clk_t_s enable_late vss}
}

# Non-overlap latch
array set device {
    MP8     {pfet_01v8 2 0.15 1 n1_p1 clk_b vdd}
    MP9     {pfet_01v8 2 0.15 1 n1 plate2 n1_p1}
    MN8     {nfet_01v8 0.5 0.15 1 n1 clk_b vss}
    MN9     {nfet_01v8 0.5 0.15 1 n1 plate2 vss}
    MP10    {pfet_01v8 2 0.15 1 n2_p1 clk_t vdd}
    MP11    {pfet_01v8 2 0.15 1 n2 plate1 n2_p1}
    MN10    {nfet_01v8 0.5 0.15 1 n2 clk_t vss}
    MN11    {nfet_01v8 0.5 0.15 1 n2 plate1 vss}
}

# Delay inverters
array set device {
    MP12    {pfet_01v8 4 0.15 1 d1_n rc1 vdd}
    MN12    {nfet_01v8 0.42 0.15 1 d1_n rc1 vss}
    MP13    {pfet_01v8_hvt 2 0.15 1 d1 d1_n vdd}
    MN13    {nfet_01v8 1 0.15 1 d1 d1_n vss}
    MP14    {pfet_01v8 1 0.15 1 d2_n n2 vdd}
    MP15    {pfet_01v8 1 0.15 1 d2_n rc2 vdd}
    MN14    {nfet_01v8 1 0.15 1 d2_n rc2 d2_n_s}
    MN15    {nfet_01v8 1 0.15 1 d2_n_s n2 vss}
    MP16    {pfet_01v8_hvt 2 0.15 1 d2 d2_n vdd}
    MN16    {nfet_01v8 1 0.15 1 d2 d2_n vss}
}

# Phase drivers
array set device {
    MP17    {pfet_01v8 2 0.15 1 phi1_n d1 vdd}
    MP18    {pfet_01v8 2 0.15 1 phi1_n run vdd}
    MN17    {nfet_01v8 2 0.15 1 phi1_n d1 phi1_n_s}
    MN18    {nfet_01v8 2 0.15 1 phi1_n_s run vss}
    MP19    {pfet_01v8_hvt 5 0.15 1 phi1 phi1_n vdd}
    MN19    {nfet_01v8 2 0.15 1 phi1 phi1_n vss}
    MP20    {pfet_01v8 2 0.15 1 pre1 d1 vdd}
    MPPRE1  {pfet_01v8 2 0.15 1 pre1 enable vdd}
    MN20    {nfet_01v8 2 0.15 1 pre1 d1 pre1_s}
    MNPRE1  {nfet_01v8 2 0.15 1 pre1_s enable vss}
    MP21    {pfet_01v8_hvt 1 0.15 1 phi1c pre1 vdd}
    MN21    {nfet_01v8 0.5 0.15 1 phi1c pre1 vss}
    MP22    {pfet_01v8_hvt 3 0.15 4 plate1 pre1 vdd}
    MN22    {nfet_01v8 3 0.15 2 plate1 pre1 vss}
    MP23    {pfet_01v8 2 0.15 1 phi2_n d2 vdd}
    MP24    {pfet_01v8 2 0.15 1 phi2_n run vdd}
    MN23    {nfet_01v8 2 0.15 1 phi2_n d2 phi2_n_s}
    MN24    {nfet_01v8 2 0.15 1 phi2_n_s run vss}
    MP25    {pfet_01v8_hvt 5 0.15 1 phi2 phi2_n vdd}
    MN25    {nfet_01v8 2 0.15 1 phi2 phi2_n vss}
    MP26    {pfet_01v8 2 0.15 1 pre2 d2 vdd}
    MPPRE2  {pfet_01v8 2 0.15 1 pre2 enable vdd}
    MN26    {nfet_01v8 2 0.15 1 pre2 d2 pre2_s}
    MNPRE2  {nfet_01v8 2 0.15 1 pre2_s enable vss}
    MP27    {pfet_01v8_hvt 1 0.15 1 phi2c pre2 vdd}
    MN27    {nfet_01v8 0.5 0.15 1 phi2c pre2 vss}
    MP28    {pfet_01v8_hvt 3 0.15 4 plate2 pre2 vdd}
    MN28    {nfet_01v8 3 0.15 2 plate2 pre2 vss}
}

# Early phase
array set device {
    MP29    {pfet_01v8 1 0.15 1 early_b d1 vdd}
    MP30    {pfet_01v8 1 0.15 1 early_b n1 vdd}
    MN29    {nfet_01v8 0.42 0.6 1 early_b d1 early_b_s}
    MN30    {nfet_01v8 0.42 0.6 1 early_b_s n1 vss}
    MP31    {pfet_01v8 2 0.15 1 phi1e early_b vdd}
    MP32    {pfet_01v8 2 0.15 1 phi1e run vdd}
    MN31    {nfet_01v8 2 0.15 1 phi1e early_b phi1e_s}
    MN32    {nfet_01v8 2 0.15 1 phi1e_s run vss}
}

# Boosters
array set device {
    MP33    {pfet_01v8 0.42 0.5 1 low1_n plate1 vdd}
    MN33    {nfet_01v8 1 0.15 1 low1_n plate1 vss}
    MP34    {pfet_01v8_hvt 1 0.15 1 late1 low1_n vdd}
    MN34    {nfet_01v8 0.5 0.15 1 late1 low1_n vss}
    MP35    {pfet_01v8 1 0.15 1 armed1_p1 enable_n vdd}
    MP36    {pfet_01v8 1 0.15 1 armed1 armed1_n armed1_p1}
    MN35    {nfet_01v8 0.5 0.15 1 armed1 enable_n vss}
    MN36    {nfet_01v8 0.5 0.15 1 armed1 armed1_n vss}
    MP37    {pfet_01v8 1 0.15 1 armed1_n_p1 late1 vdd}
    MP38    {pfet_01v8 1 0.15 1 armed1_n armed1 armed1_n_p1}
    MN37    {nfet_01v8 0.5 0.15 1 armed1_n late1 vss}
    MN38    {nfet_01v8 0.5 0.15 1 armed1_n armed1 vss}
    MP39    {pfet_01v8 1.5 0.15 1 charge1_p1 armed1_n vdd}
    MP40    {pfet_01v8 1.5 0.15 1 charge1_p2 d1 charge1_p1}
    MP41    {pfet_01v8 1.5 0.15 1 charge1 late1 charge1_p2}
    MN39    {nfet_01v8 0.5 0.15 1 charge1 armed1_n vss}
    MN40    {nfet_01v8 0.5 0.15 1 charge1 d1 vss}
    MN41    {nfet_01v8 0.5 0.15 1 charge1 late1 vss}
    MP42    {pfet_01v8 1 0.15 1 sink1_p1 enable vdd}
    MP43    {pfet_01v8 1 0.15 1 sink1 late1 sink1_p1}
    MN42    {nfet_01v8 0.5 0.15 1 sink1 enable vss}
    MN43    {nfet_01v8 0.5 0.15 1 sink1 late1 vss}
    MN44    {nfet_01v8_lvt 2 0.15 1 phi1b vdd tap1}
    MN45    {nfet_01v8_lvt 2 0.5 1 tap1 charge1 vcm}
    MN46    {nfet_01v8 1 0.15 1 tap1 sink1 vss}
    MP44    {pfet_01v8 0.42 0.5 1 low2_n plate2 vdd}
    MN47    {nfet_01v8 1 0.15 1 low2_n plate2 vss}
    MP45    {pfet_01v8_hvt 1 0.15 1 late2 low2_n vdd}
    MN48    {nfet_01v8 0.5 0.15 1 late2 low2_n vss}
    MP46    {pfet_01v8 1 0.15 1 armed2_p1 enable_n vdd}
    MP47    {pfet_01v8 1 0.15 1 armed2 armed2_n armed2_p1}
    MN49    {nfet_01v8 0.5 0.15 1 armed2 enable_n vss}
    MN50    {nfet_01v8 0.5 0.15 1 armed2 armed2_n vss}
    MP48    {pfet_01v8 1 0.15 1 armed2_n_p1 late2 vdd}
    MP49    {pfet_01v8 1 0.15 1 armed2_n armed2 armed2_n_p1}
    MN51    {nfet_01v8 0.5 0.15 1 armed2_n late2 vss}
    MN52    {nfet_01v8 0.5 0.15 1 armed2_n armed2 vss}
    MP50    {pfet_01v8 1.5 0.15 1 charge2_p1 armed2_n vdd}
    MP51    {pfet_01v8 1.5 0.15 1 charge2_p2 d2 charge2_p1}
    MP52    {pfet_01v8 1.5 0.15 1 charge2 late2 charge2_p2}
    MN53    {nfet_01v8 0.5 0.15 1 charge2 armed2_n vss}
    MN54    {nfet_01v8 0.5 0.15 1 charge2 d2 vss}
    MN55    {nfet_01v8 0.5 0.15 1 charge2 late2 vss}
    MP53    {pfet_01v8 1 0.15 1 sink2_p1 enable vdd}
    MP54    {pfet_01v8 1 0.15 1 sink2 late2 sink2_p1}
    MN56    {nfet_01v8 0.5 0.15 1 sink2 enable vss}
    MN57    {nfet_01v8 0.5 0.15 1 sink2 late2 vss}
    MN58    {nfet_01v8_lvt 2 0.15 1 phi2b vdd tap2}
    MN59    {nfet_01v8_lvt 2 0.5 1 tap2 charge2 vcm}
    MN60    {nfet_01v8 1 0.15 1 tap2 sink2 vss}
}

# Precharge hold phase
array set device {
    MP55    {pfet_01v8 1 0.15 1 hold_n precharge vdd}
    MP56    {pfet_01v8 1 0.15 1 hold_n enable vdd}
    MN61    {nfet_01v8 0.5 0.15 1 hold_n precharge hold_n_s}
    MN62    {nfet_01v8 0.5 0.15 1 hold_n_s enable vss}
    MP57    {pfet_01v8 1 0.15 1 hold hold_n vdd}
    MN63    {nfet_01v8 0.5 0.15 1 hold hold_n vss}
    MP58    {pfet_01v8 1 0.15 1 pre3 d2 vdd}
    MP59    {pfet_01v8 1 0.15 1 pre3 hold vdd}
    MN64    {nfet_01v8 1 0.15 1 pre3 d2 pre3_s}
    MN65    {nfet_01v8 1 0.15 1 pre3_s hold vss}
    MP60    {pfet_01v8_hvt 3 0.15 2 plate3 pre3 vdd}
    MN66    {nfet_01v8 3 0.15 1 plate3 pre3 vss}
    MP61    {pfet_01v8 0.42 0.5 1 low3_n plate3 vdd}
    MN67    {nfet_01v8 1 0.15 1 low3_n plate3 vss}
    MP62    {pfet_01v8_hvt 1 0.15 1 late3 low3_n vdd}
    MN68    {nfet_01v8 0.5 0.15 1 late3 low3_n vss}
    MP63    {pfet_01v8 1 0.15 1 armed3_p1 hold_n vdd}
    MP64    {pfet_01v8 1 0.15 1 armed3 armed3_n armed3_p1}
    MN69    {nfet_01v8 0.5 0.15 1 armed3 hold_n vss}
    MN70    {nfet_01v8 0.5 0.15 1 armed3 armed3_n vss}
    MP65    {pfet_01v8 1 0.15 1 armed3_n_p1 late3 vdd}
    MP66    {pfet_01v8 1 0.15 1 armed3_n armed3 armed3_n_p1}
    MN71    {nfet_01v8 0.5 0.15 1 armed3_n late3 vss}
    MN72    {nfet_01v8 0.5 0.15 1 armed3_n armed3 vss}
    MP67    {pfet_01v8 1.5 0.15 1 charge3_p1 armed3_n vdd}
    MP68    {pfet_01v8 1.5 0.15 1 charge3_p2 d2 charge3_p1}
    MP69    {pfet_01v8 1.5 0.15 1 charge3 late3 charge3_p2}
    MN73    {nfet_01v8 0.5 0.15 1 charge3 armed3_n vss}
    MN74    {nfet_01v8 0.5 0.15 1 charge3 d2 vss}
    MN75    {nfet_01v8 0.5 0.15 1 charge3 late3 vss}
    MP70    {pfet_01v8 1 0.15 1 sink3_p1 hold vdd}
    MP71    {pfet_01v8 1 0.15 1 sink3 late3 sink3_p1}
    MN76    {nfet_01v8 0.5 0.15 1 sink3 hold vss}
    MN77    {nfet_01v8 0.5 0.15 1 sink3 late3 vss}
    MN78    {nfet_01v8_lvt 2 0.15 1 phi2p vdd tap3}
    MN79    {nfet_01v8_lvt 2 0.5 1 tap3 charge3 vcm}
    MN80    {nfet_01v8 1 0.15 1 tap3 sink3 vss}
}

# Capacitors: side, top plate, bottom plate
array set capacitor {
    CREQ    {3 run_request vss}
    CSRUN1  {3 run_n_p1 vss}
    CSRUN2  {3 run_n_s vss}
    CSLATE1 {3 late_n_p1 vss}
    CSLATE2 {3 late_n_s vss}
    CS1     {3 run_p1 vss}
    CS2     {3 clk_b_s vss}
    CS3     {3 clk_t_s vss}
    C1      {3 rc1 vss}
    C2      {3 rc2 vss}
    CS25    {3 d2_n_s vss}
    CS4     {3 phi1_n_s vss}
    CS6     {3 phi1e_s vss}
    CS17    {3 early_b_s vss}
    CSPRE1  {3 pre1_s vss}
    CS5     {3 phi2_n_s vss}
    CSPRE2  {3 pre2_s vss}
    CL1     {3 low1_n vss}
    CS7     {3 armed1_p1 vss}
    CS8     {3 armed1_n_p1 vss}
    CS9     {3 charge1_p1 vss}
    CS10    {3 charge1_p2 vss}
    CS11    {3 sink1_p1 vss}
    CB1     {19 phi1b plate1}
    CF1     {8.3 phi1b vss}
    CL2     {3 low2_n vss}
    CS12    {3 armed2_p1 vss}
    CS13    {3 armed2_n_p1 vss}
    CS14    {3 charge2_p1 vss}
    CS15    {3 charge2_p2 vss}
    CS16    {3 sink2_p1 vss}
    CB2     {16 phi2b plate2}
    CF2     {6.6 phi2b vss}
    CS18    {3 hold_n_s vss}
    CS19    {3 pre3_s vss}
    CL3     {3 low3_n vss}
    CS20    {3 armed3_p1 vss}
    CS21    {3 armed3_n_p1 vss}
    CS22    {3 charge3_p1 vss}
    CS23    {3 charge3_p2 vss}
    CS24    {3 sink3_p1 vss}
    CB3     {11.3 phi2p plate3}
    CF3     {4.7 phi2p vss}
}

# Resistors: length, south head, north head
array set resistor {
    R1 {13 rc1 n1}
    R2 {18 rc2 n2}
}

# Rows from south to north: devices, then the capacitors and resistors above them
# Each gate has its p-channel devices west of its n-channel devices, and the
# gates that drive or take nets from other rows sit at the west end, next to
# the spines. The early_b gate sits between the two halves of the phi1e
# driver, to keep early_b short, since its load eats into the phi1e lead.
set rows {
    {{MP4 MP5 MP6 MP7 MN4 MN5 MN6 MN7
      MPLATE1 MPLATE2 MPLATE3 MPLATE4 MNLATE1 MNLATE2 MNLATE3 MNLATE4
      MPRUN1 MPRUN2 MPRUN3 MPRUN4 MNRUN1 MNRUN2 MNRUN3 MNRUN4
      MP1 MP2 MP3 MN1 MN2 MN3}
     {CS2 CS3 CSLATE1 CSLATE2 CSRUN1 CSRUN2 CREQ CS1}}
    {{MP8 MP9 MP10 MP11 MN8 MN9 MN10 MN11
      MP12 MP13 MN12 MN13
      MP14 MP15 MP16 MN14 MN15 MN16}
     {C1 R1 C2 R2 CS25}}
    {{MP20 MPPRE1 MP21 MP22 MN20 MNPRE1 MN21 MN22
      MP17 MP18 MP19 MP32 MP31 MP30 MP29 MN29 MN30 MN31 MN32 MN19 MN17 MN18}
     {CSPRE1 CS4 CS17 CS6}}
    {{MP26 MPPRE2 MP27 MP28 MN26 MNPRE2 MN27 MN28
      MP23 MP24 MP25 MN25 MN23 MN24}
     {CSPRE2 CS5}}
    {{MP39 MP40 MP41 MN39 MN40 MN41
      MP33 MP34 MN33 MN34
      MP35 MP36 MP37 MP38 MN35 MN36 MN37 MN38
      MP42 MP43 MN42 MN43
      MN46 MN45 MN44}
     {CS9 CS10 CL1 CS7 CS8 CS11 CF1 CB1}}
    {{MP50 MP51 MP52 MN53 MN54 MN55
      MP44 MP45 MN47 MN48
      MP46 MP47 MP48 MP49 MN49 MN50 MN51 MN52
      MP53 MP54 MN56 MN57
      MN60 MN59 MN58}
     {CS14 CS15 CL2 CS12 CS13 CS16 CF2 CB2}}
    {{MP58 MP59 MP60 MN64 MN65 MN66
      MP55 MP56 MP57 MN61 MN62 MN63
      MP67 MP68 MP69 MN73 MN74 MN75
      MP61 MP62 MN67 MN68
      MP63 MP64 MP65 MP66 MN69 MN70 MN71 MN72
      MP70 MP71 MN76 MN77
      MN80 MN79 MN78}
     {CS19 CS18 CS22 CS23 CL3 CS20 CS21 CS24 CF3 CB3}}
}

# Ports in the schematic's order, and the inner nets that the clocks bench probes
set ports {vdd vss clk enable precharge vcm phi1 phi1_n phi1e phi2 phi2_n phi1b phi2b
    phi1c phi2c phi2p}
set probes {tap1 tap2 charge1 charge2 sink1 sink2}

# Spines west of the rows, from the rows outwards
# The inner nets of the clock path take the spines next to the rows, to keep
# their load low, and the ports lie furthest west, with phi1 and phi1e side by
# side, so that the long routes are on the drivers' outputs.
set inner_spines {clk_b clk_t n1 n2 d1 d2 plate1 plate2 run}
set port_spines {vdd vss clk enable precharge vcm phi1_n phi1 phi1e phi2 phi2_n phi1b
    phi2b phi1c phi2c phi2p}

# Routing grid, with m3 tracks east-west, m2 risers north-south and m4 risers
# from the capacitors and resistors
set track_pitch 1.0
set track_width 0.5
set riser_width 0.28
set west 2.0
set gap 1.0
set well_gap 1.6

load clockgen
snap internal

# Draw multi-finger devices of short length as single fingers in parallel
# At 0.15 um the kit's generator puts the gate contacts of neighbouring
# fingers on opposite sides, where the south gate bar would miss half of them.
set expanded {}
foreach row $rows {
    lassign $row names band
    set singles {}
    foreach name $names {
        lassign $device($name) model w l nf drain gate source
        if {$nf == 1 || $l >= 0.5} {
            lappend singles $name
            continue
        }
        for {set finger 1} {$finger <= $nf} {incr finger} {
            set device(${name}_$finger) [list $model $w $l 1 $drain $gate $source]
            lappend singles ${name}_$finger
        }
    }
    lappend expanded [list $singles $band]
}
set rows $expanded

proc add_net {listname net} {
    upvar $listname nets
    if {$net ni $nets} {
        lappend nets $net
    }
}

# Find each row's nets, channel by channel
set row_index 0
foreach row $rows {
    lassign $row names band
    incr row_index
    set gate_nets($row_index) {}
    set strip_nets($row_index) {}
    foreach name $names {
        lassign $device($name) model w l nf drain gate source
        add_net gate_nets($row_index) $gate
        foreach net [list [body_net $model] $source $drain] {
            add_net strip_nets($row_index) $net
        }
    }
    foreach name $band {
        if {[info exists capacitor($name)]} {
            lassign $capacitor($name) side top bottom
            set nets [list $top $bottom]
        } else {
            lassign $resistor($name) length south north
            set nets [list $south $north vss]
        }
        foreach net $nets {
            add_net strip_nets($row_index) $net
        }
    }
    foreach net [concat $gate_nets($row_index) $strip_nets($row_index)] {
        if {![info exists net_rows($net)] || $row_index ni $net_rows($net)} {
            lappend net_rows($net) $row_index
        }
    }
}

# Ports and nets that leave their row run on spines
set spines {}
foreach net [concat $inner_spines [lsort [array names net_rows]]] {
    if {[llength $net_rows($net)] > 1 && $net ni $spines && $net ni $port_spines} {
        lappend spines $net
    }
}
lappend spines {*}$port_spines

# Stack vias from m1 up to m4 on one point
proc stack_up {x y} {
    via m1 $x $y
    via m2 $x $y
    via m3 $x $y
}

# Place one straight resistor by its west edge and return its east edge and top
# The kit's cell has its heads in m1 on the axis and its guard ring
# contacted on the west side. The north head and the ring are jogged
# east and west in m2, so that the three m4 risers do not meet.
proc resistor_cell {name length south north x base} {
    global row_index
    set cell [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $length nx 1 viagl 100]
    set ring_y [expr {$length / 2.0 + 2.73}]
    set head_y [expr {$length / 2.0 + 1.0}]
    set centre_x [expr {$x + 2.2}]
    set centre_y [expr {$base + $ring_y + 0.4}]
    place $cell $name $centre_x $centre_y

    # Join the south head
    set y [expr {$centre_y - $head_y}]
    stack_up $centre_x $y
    plate_riser strip_track strip$row_index $south $centre_x 0.4 $y

    # Join the north head
    set y [expr {$centre_y + $head_y}]
    set riser_x [expr {$centre_x + 1.2}]
    via m1 $centre_x $y
    rect m2 [expr {$centre_x - 0.13}] [expr {$y - 0.15}] [expr {$riser_x + 0.14}] [expr {$y + 0.15}]
    via m2 $riser_x $y
    via m3 $riser_x $y
    plate_riser strip_track strip$row_index $north $riser_x 0.4 $y

    # Tie the guard ring to vss
    set ring_x [expr {$centre_x - 0.74}]
    set y [expr {$centre_y - $ring_y + 0.5}]
    set riser_x [expr {$centre_x - 1.94}]
    via m1 $ring_x $y
    rect m2 [expr {$riser_x - 0.14}] [expr {$y - 0.15}] [expr {$ring_x + 0.13}] [expr {$y + 0.15}]
    via m2 $riser_x $y
    via m3 $riser_x $y
    plate_riser strip_track strip$row_index vss $riser_x 0.4 $y
    list [expr {$centre_x + 1.6}] [expr {$centre_y + $ring_y + 0.4}]
}

# Place the rows
set base 0.0
set row_index 0
foreach row $rows {
    lassign $row names band
    incr row_index

    # Find the row's height and its tracks
    set half 0.0
    foreach name $names {
        lassign $device($name) model w
        set half [expr {max($half, $w / 2.0 + ([string match pfet* $model] ? 0.915 : 0.87))}]
    }
    lassign [row_tracks $base $half $gate_nets($row_index) $strip_nets($row_index)] \
        centre strip_bottom
    set strip_top [expr {$strip_bottom + [llength $strip_nets($row_index)] * $track_pitch}]

    # Place each device and run its risers to the tracks
    set x $west
    set gaps {}
    set wells {}
    set previous ""
    foreach name $names {
        lassign $device($name) model w l nf drain gate source
        set pfet [string match pfet* $model]
        if {$previous ne ""} {
            set space [expr {$pfet == $previous ? $gap : $well_gap}]
            lappend gaps [expr {$x + $space / 2.0}]
            set x [expr {$x + $space}]
        }
        set pitch [expr {$l + 0.29}]
        set ring [expr {$nf * $pitch / 2.0 + 0.655}]
        set unit [transistor $name $model $w $l $nf [expr {$x + $ring}] $centre]
        if {$pfet} {
            set ring_y [expr {$w / 2.0 + 0.915}]
            if {$previous eq "1"} {
                lset wells end 1 [expr {$x + 2 * $ring}]
                lset wells end 2 [expr {max([lindex $wells end 2], $ring_y)}]
            } else {
                lappend wells [list $x [expr {$x + 2 * $ring}] $ring_y]
            }
        }
        set x [expr {$x + 2 * $ring}]
        set previous $pfet

        join_unit $unit $row_index [list $drain $gate $source [body_net $model]] $l \
            narrow {south north} 0.23
    }
    set row_east $x

    # Cover each run of p-channel devices with one n-well
    foreach well $wells {
        lassign $well well_west well_east ring_y
        rect nwell [expr {$well_west - 0.18}] [expr {$centre - $ring_y - 0.18}] \
            [expr {$well_east + 0.18}] [expr {$centre + $ring_y + 0.18}]
    }

    # Place the capacitors and resistors above the strip channel
    set band_bottom [expr {$strip_top + 1.6}]
    set x $west
    set top $band_bottom
    foreach name $band {
        if {[info exists capacitor($name)]} {
            lassign $capacitor($name) side plate bottom
            lassign [mim $name $side $plate $bottom $x $band_bottom strip_track strip$row_index] east north
        } else {
            lassign $resistor($name) length south north_net
            lassign [resistor_cell $name $length $south $north_net $x $band_bottom] east north
        }
        set x [expr {$east + 1.5}]
        set top [expr {max($top, $north)}]
    }

    # Join a net that stays in this row across the devices, in the nearest free gap
    foreach net $gate_nets($row_index) {
        if {$net ni $strip_nets($row_index) || $net in $spines} {
            continue
        }
        set xs [concat [dict get $landings(gate$row_index) $net] \
            [dict get $landings(strip$row_index) $net]]
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set best ""
        foreach candidate $gaps {
            if {$best eq "" || abs($candidate - $mean) < abs($best - $mean)} {
                set best $candidate
            }
        }
        if {$best eq ""} {
            error "no free gap for $net in row $row_index"
        }
        set gaps [lsearch -all -inline -exact -not $gaps $best]
        set low $gate_track($net)
        set high $strip_track($net)
        rect m2 [expr {$best - $riser_width / 2}] [expr {$low - 0.185}] \
            [expr {$best + $riser_width / 2}] [expr {$high + 0.185}]
        via m2 $best $low
        via m2 $best $high
        land gate$row_index $net $best
        land strip$row_index $net $best
    }

    # Record the tracks
    foreach net $gate_nets($row_index) {
        lappend track_list [list $net $gate_track($net) [dict get $landings(gate$row_index) $net]]
    }
    foreach net $strip_nets($row_index) {
        lappend track_list [list $net $strip_track($net) [dict get $landings(strip$row_index) $net]]
    }
    set base [expr {$top + 1.0}]
}

# Draw the tracks, from the spine or across their landings
foreach entry $track_list {
    lassign $entry net y xs
    set east [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set index [lsearch $spines $net]
    if {$index < 0} {
        set start [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    } else {
        set spine_x [expr {$west - 1.5 - $index * $track_pitch}]
        set start [expr {$spine_x - 0.25}]
        via m2 $spine_x $y
        dict lappend spine_ys $net $y
    }
    rect m3 $start [expr {$y - $track_width / 2}] $east [expr {$y + $track_width / 2}]
    if {$net in $probes && $index < 0} {
        tag $net m3 $start [expr {$y - $track_width / 2}] [expr {$start + 0.5}] \
            [expr {$y + $track_width / 2}]
    }
}

# Draw the spines and label them
foreach net $spines index [lsearch -all $spines *] {
    set spine_x [expr {$west - 1.5 - $index * $track_pitch}]
    set ys [dict get $spine_ys $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m2 [expr {$spine_x - 0.2}] [expr {$low - 0.185}] \
        [expr {$spine_x + 0.2}] [expr {$high + 0.185}]
    if {$net in $ports || $net in $probes} {
        tag $net m2 [expr {$spine_x - 0.2}] $low [expr {$spine_x + 0.2}] [expr {$low + 0.4}] \
            [expr {[lsearch $ports $net] + 1}]
    }
}

# Write the layout
select top cell
gds write build/layout/clockgen.gds
quit -noprompt
