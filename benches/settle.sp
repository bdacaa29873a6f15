Dousamp settling of a 0.8 V differential step, 2.5 MS/s, low range
.param range=1
.include harness.spice
.include drive.spice

* 2.5 MHz clock, rising at 10 ns + k 400 ns; the hold after the rise at 4810 ns is stretched to 2 us
vclk clk_src 0 pwl(0 0 10n 0 10.2n {vdd} 210n {vdd} 210.2n 0 410n 0 410.2n {vdd} 610n {vdd} 
+ 610.2n 0 810n 0 810.2n {vdd} 1010n {vdd} 1010.2n 0 1210n 0 1210.2n {vdd} 1410n {vdd} 1410.2n 0 
+ 1610n 0 1610.2n {vdd} 1810n {vdd} 1810.2n 0 2010n 0 2010.2n {vdd} 2210n {vdd} 2210.2n 0 2410n 0 
+ 2410.2n {vdd} 2610n {vdd} 2610.2n 0 2810n 0 2810.2n {vdd} 3010n {vdd} 3010.2n 0 3210n 0 3210.2n {vdd} 
+ 3410n {vdd} 3410.2n 0 3610n 0 3610.2n {vdd} 3810n {vdd} 3810.2n 0 4010n 0 4010.2n {vdd} 4210n {vdd} 
+ 4210.2n 0 4410n 0 4410.2n {vdd} 4610n {vdd} 4610.2n 0 4810n 0 4810.2n {vdd} 5010n {vdd} 5010.2n 0 
+ 7010n 0 7010.2n {vdd} 7210n {vdd} 7210.2n 0)

* power-down until 412 ns, precharge until 1612 ns, then run; both change just after a rising clock edge
ven en_b_src 0 pwl(0 {vdd} 412n {vdd} 412.2n 0)
vpre pre_b_src 0 pwl(0 0 1612n 0 1612.2n {vdd})

* -0.4 V differential, stepping to +0.4 V in the track that starts at 4810 ns
vinp inp_src 0 pwl(0 0.7 4850n 0.7 4851n 1.1)
vinn inn_src 0 pwl(0 1.1 4850n 1.1 4851n 0.7)

.options method=gear maxord=2
.tran 0.1n 7.02u 0 0.5n
.control
save v(clk) v(outp) v(outn) i(vdd)
run
write settle.raw v(clk) v(outp) v(outn) i(vdd)
.endc
.end
