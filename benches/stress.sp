Dousamp terminal voltages through wake-up, run and power-down
.param range=0
.include harness.spice
.include drive.spice

vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)

* Release just after a rising clock edge, so the boosted phases start at once.
* Raise precharge from run just after another edge, as a range change does, and
* return to run. Power down just after a third edge, then release again.
ven en_b_src 0 pwl(0 {vdd} 212n {vdd} 212.2n 0 1512n 0 1512.2n {vdd} 2012n {vdd} 2012.2n 0)
vpre pre_b_src 0 pwl(0 0 512n 0 512.2n {vdd} 1012n {vdd} 1012.2n 0 1312n 0 1312.2n {vdd} 1512n {vdd} 1512.2n 0 2312n 0 2312.2n {vdd})

* full-scale sine
vinp inp_src 0 sin(0.9 0.2 4.84375meg 0 0 0)
vinn inn_src 0 sin(0.9 -0.2 4.84375meg 0 0 0)

.options method=gear maxord=2
.tran 0.1n 2.6u 0 0.5n
.control
run
write stress.raw all
.endc
.end
