Dousamp settling of a 0.8 V differential step, 10 MS/s, full range
.param range=0
.include harness.spice
.include drive.spice

* 10 MHz clock, rising at 10 ns + k 100 ns; the hold after the rise at 1210 ns is stretched to 2 us
vclk clk_src 0 pwl(0 0 10n 0 10.2n {vdd} 60n {vdd} 60.2n 0 110n 0 110.2n {vdd} 160n {vdd} 160.2n 0
+ 210n 0 210.2n {vdd} 260n {vdd} 260.2n 0 310n 0 310.2n {vdd} 360n {vdd} 360.2n 0 410n 0
+ 410.2n {vdd} 460n {vdd} 460.2n 0 510n 0 510.2n {vdd} 560n {vdd} 560.2n 0 610n 0 610.2n {vdd}
+ 660n {vdd} 660.2n 0 710n 0 710.2n {vdd} 760n {vdd} 760.2n 0 810n 0 810.2n {vdd} 860n {vdd}
+ 860.2n 0 910n 0 910.2n {vdd} 960n {vdd} 960.2n 0 1010n 0 1010.2n {vdd} 1060n {vdd} 1060.2n 0
+ 1110n 0 1110.2n {vdd} 1160n {vdd} 1160.2n 0 1210n 0 1210.2n {vdd} 1260n {vdd} 1260.2n 0 3260n 0
+ 3260.2n {vdd} 3310n {vdd} 3310.2n 0)

* power-down until 112 ns, precharge until 412 ns, then run; both change just after a rising clock edge
ven en_b_src 0 pwl(0 {vdd} 112n {vdd} 112.2n 0)
vpre pre_b_src 0 pwl(0 0 412n 0 412.2n {vdd})

* -0.4 V differential, stepping to +0.4 V in the track that starts at 1210 ns, the eighth after the release
vinp inp_src 0 pwl(0 0.7 1220n 0.7 1221n 1.1)
vinn inn_src 0 pwl(0 1.1 1220n 1.1 1221n 0.7)

.options method=gear maxord=2
.tran 0.1n 3.27u 0 0.5n
.control
save v(clk) v(outp) v(outn) i(vdd)
run
write settle_high.raw v(clk) v(outp) v(outn) i(vdd)
.endc
.end
