* two-level cell for the stress measurement tests
.subckt pair vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15
+ W=2
.ends
.subckt top vdd vss a y
x1 vdd vss a mid pair
x2 vdd vss mid y pair
C1 y 0 1f
.ends
