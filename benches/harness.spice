* Whole-circuit harness
.include ../spice/dousamp.spice

* supply, reference current and common mode; the supply can ramp from vstart over tramp
.param vstart=1 tramp=1n irefdc=10u
vdd vdd 0 pwl(0 {vdd*vstart} {tramp} {vdd})
vss vss 0 0
iref 0 iref {irefdc}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
vrange range_src 0 {range*vdd}
rrange range_src range 1k

* clock through 50 ohm
rclk clk_src clk 50

* inputs through 100 ohm on each side
rinp inp_src inp 100
rinn inn_src inn 100

xdut vdd vss inp inn outp outn vcm iref clk enable precharge range dousamp

* the ADC that follows: 0.5 pF on each output
cloadp outp 0 0.5p
cloadn outn 0 0.5p
