Dousamp start-up from a supply ramp at 10 MS/s
.param range=0
.include harness.spice
.include sequencer.spice
.param vstart=0 tramp=1u

* the supply ramps from 0 over 1 us; the clock and sleep follow it
vclk clk_raw 0 pulse(0 1 10n 0.2n 0.2n 49.8n 100n)
bclk clk_src 0 v = v(clk_raw)*v(vdd)
vsleep sleep_raw 0 pwl(0 1 1u 1 1.0002u 0)
bsleep sleep 0 v = v(sleep_raw)*v(vdd)

* reset held through the ramp and released with sleep at its end
vrst rst_raw 0 pwl(0 0 1u 0 1.0002u 1)
brst rst_n 0 v = v(rst_raw)*v(vdd)

vinp inp_src 0 1.05
vinn inn_src 0 0.75

.options method=gear maxord=2
.tran 0.1n 4.32u 0 0.5n
.control
save v(clk) v(outp) v(outn) v(vcm) i(vdd) v(sleep) v(enable) v(precharge) v(ready)
run
write startup.raw v(clk) v(outp) v(outn) v(vcm) i(vdd) v(sleep) v(enable) v(precharge) v(ready)
.endc
.end
