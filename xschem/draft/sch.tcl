#!/usr/bin/env tclsh
# Schematic from a device list
#
# Usage: tclsh sch.tcl LIST.txt OUT.sch
# Every terminal is joined by a net label, so the drawing is a grid of devices.
# Lines of the list:
#   pin in|out|io NAME
#   M NAME MODEL W L NF D G S B [; comment]     (MOSFET, kit symbol MODEL.sym)
#   C NAME W L TOP BOT [; comment]              (cap_mim_m3_1, one unit)
#   R NAME MODEL W L P M B [; comment]          (res_high_po..., P/M/B)
#   T text                                      (free comment, placed in a column)
lassign $argv in out
set f [open $in]; set lines [split [read $f] \n]; close $f
set o [open $out w]
puts $o "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $o "T {Drawn by xschem/draft/sch.tcl from xschem/draft/[file tail $in]. Edit the list, not this file.} -600 -520 0 0 0.4 0.4 {}"
set n 0; set labs 0; set pins 0; set texts 0
proc lab {x y name side} {
  global o labs
  incr labs
  if {$side eq "l"} {puts $o "C {lab_pin.sym} $x $y 0 0 {name=l$labs sig_type=std_logic lab=$name}"} \
  else {puts $o "C {lab_pin.sym} $x $y 0 1 {name=l$labs sig_type=std_logic lab=$name}"}
}
proc esc {s} { string map [list \{ ( \} ) \\ /] $s }
set geo {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
foreach line $lines {
  set comment ""
  if {[set i [string first ";" $line]] >= 0} {
    set comment [string trim [string range $line [expr {$i+1}] end]]
    set line [string range $line 0 [expr {$i-1}]]
  }
  set line [string trim $line]
  if {$line eq "" || [string index $line 0] eq "#"} continue
  set w [regexp -all -inline {\S+} $line]
  set kind [lindex $w 0]
  if {$kind eq "pin"} {
    lassign $w - dir name
    set sym [dict get {in ipin.sym out opin.sym io iopin.sym} $dir]
    set y [expr {-400 + 20*$pins}]
    incr pins
    puts $o "C {$sym} -600 $y 0 0 {name=p$pins lab=$name}"
    continue
  }
  if {$kind eq "T"} {
    incr texts
    set text [esc [string trim [string range $line 1 end]]]
    puts $o "T {$text} -400 [expr {-400 + 30*$texts}] 0 0 0.3 0.3 {}"
    continue
  }
  set col [expr {$n % 6}]; set row [expr {$n / 6}]
  set x [expr {$col * 420}]; set y [expr {$row * 220}]
  incr n
  switch $kind {
    M {
      lassign $w - name model W L nf d g s b
      set pmos [string match pfet* $model]
      puts $o "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$L W=$W nf=$nf mult=1 $geo model=$model spiceprefix=X}"
      if {$pmos} {lab [expr {$x+20}] [expr {$y-30}] $s r; lab [expr {$x+20}] [expr {$y+30}] $d r} \
      else {lab [expr {$x+20}] [expr {$y-30}] $d r; lab [expr {$x+20}] [expr {$y+30}] $s r}
      lab [expr {$x-20}] $y $g l
      lab [expr {$x+20}] $y $b r
    }
    C {
      lassign $w - name W L top bot
      puts $o "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$W L=$L MF=1 spiceprefix=X}"
      lab $x [expr {$y-30}] $top r; lab $x [expr {$y+30}] $bot r
    }
    R {
      lassign $w - name model W L p m b
      puts $o "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name W=$W L=$L model=$model spiceprefix=X mult=1}"
      lab $x [expr {$y-30}] $p r; lab $x [expr {$y+30}] $m r; lab [expr {$x-20}] $y $b l
    }
    default { error "unknown line: $line" }
  }
  if {$comment ne ""} {
    incr texts
    puts $o "T {[esc $comment]} [expr {$x+110}] [expr {$y+40}] 0 0 0.2 0.2 {}"
  }
}
close $o
