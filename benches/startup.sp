Dousamp start-up from a supply ramp at 10 MS/s
.param range=0
.include harness.spice
.include drive.spice
.param vstart=0 tramp=1u

* the supply ramps from 0 over 1 us; the clock and the controls follow it
vclk clk_raw 0 pulse(0 1 10n 0.2n 0.2n 49.8n 100n)
bclk clk_src 0 v = v(clk_raw)*v(vdd)
ven en_raw 0 pwl(0 1 1012n 1 1012.2n 0)
ben en_b_src 0 v = v(en_raw)*v(vdd)
vpre pre_raw 0 pwl(0 0 1312n 0 1312.2n 1)
bpre pre_b_src 0 v = v(pre_raw)*v(vdd)

vinp inp_src 0 1.05
vinn inn_src 0 0.75

.options method=gear maxord=2
.tran 0.1n 4.32u 0 0.5n
.control
save v(clk) v(outp) v(outn) i(vdd)
run
write startup.raw v(clk) v(outp) v(outn) i(vdd)
.endc
.end
