* Whole-circuit harness
.include ../spice/dousamp.spice

* supply, reference current and common mode; the supply can ramp from vstart over tramp
.param vstart=1 tramp=1n
vdd vdd 0 pwl(0 {vdd*vstart} {tramp} {vdd})
vss vss 0 0
iref 0 iref 10u
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
vrange range_src 0 {range*vdd}
rrange range_src range 1k

* clock through 50 ohm
rclk clk_src clk 50

* enable and precharge through transistor inverters on a bench supply, as logic would drive them
vdrv vdrv 0 pwl(0 {vdd*vstart} {tramp} {vdd})
xen_p enable en_b vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xen_n enable en_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpre_p precharge pre_b vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpre_n precharge pre_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ren_b en_b_src en_b 50
rpre_b pre_b_src pre_b 50

* inputs through 100 ohm on each side
rinp inp_src inp 100
rinn inn_src inn 100

xdut vdd vss inp inn outp outn vcm iref clk enable precharge range dousamp

* the ADC that follows: 0.5 pF on each output
cloadp outp 0 0.5p
cloadn outn 0 0.5p
