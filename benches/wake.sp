Dousamp wake-up from power-down at 10 MS/s
.param range=0
.include harness.spice
.include sequencer.spice

vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)

* reset in sleep, then sleep falls at 112 ns, just after a rising clock edge as from a register on clk
vrst rst_n 0 pwl(0 0 30n 0 30.2n {vdd})
vsleep sleep 0 pwl(0 {vdd} 112n {vdd} 112.2n 0)

* 0.3 V differential DC input
vinp inp_src 0 1.05
vinn inn_src 0 0.75

.options method=gear maxord=2
.tran 0.1n 3.32u 0 0.5n
.control
save v(clk) v(outp) v(outn) v(vcm) i(vdd) v(sleep) v(enable) v(precharge) v(ready) v(xdut.xota.cmfb) v(xdut.xota.cmref)
run
write wake.raw v(clk) v(outp) v(outn) v(vcm) i(vdd) v(sleep) v(enable) v(precharge) v(ready) v(xdut.xota.cmfb) v(xdut.xota.cmref)
.endc
.end
