Dousamp function at 10 MS/s, slow sine over 16 samples
.param range=0
.include harness.spice
.include drive.spice

vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
ven en_b_src 0 pwl(0 {vdd} 112n {vdd} 112.2n 0)
vpre pre_b_src 0 pwl(0 0 412n 0 412.2n {vdd})

* +-0.4 V differential at fs/16, one period over the 16 samples read
vinp inp_src 0 sin(0.9 0.2 625k 0 0 0)
vinn inn_src 0 sin(0.9 -0.2 625k 0 0 0)

.options method=gear maxord=2
.tran 0.1n 4.92u 0 0.5n
.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.phi1e) i(vdd)
run
write function.raw v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.phi1e) i(vdd)
.endc
.end
