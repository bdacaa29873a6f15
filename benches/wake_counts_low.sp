Dousamp wake-up with a chosen precharge count at 2.5 MS/s on the low range
.param range=1 cycles=3
.include harness.spice
.include drive.spice

vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 199.8n 400n)

* released at 412 ns, just after a rising clock edge, with precharge held for the chosen count of cycles
ven en_b_src 0 pwl(0 {vdd} 412n {vdd} 412.2n 0)
vpre pre_b_src 0 pwl(0 0 {412n + cycles*400n} 0 {412.2n + cycles*400n} {vdd})

vinp inp_src 0 1.05
vinn inn_src 0 0.75

.options method=gear maxord=2
.tran 0.1n 5.62u 0 0.5n
.control
save v(clk) v(outp) v(outn) v(vcm) v(precharge) i(vdd)
run
write wake_counts_low.raw v(clk) v(outp) v(outn) v(vcm) v(precharge) i(vdd)
.endc
.end
