Dousamp held levels at 2.5 MS/s on the low range, for the model
.param range=1
.include harness.spice
.include drive.spice

* 2.5 MHz clock, rising at 10 ns + k 400 ns; high is track
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 199.8n 400n)

* power-down until 412 ns, precharge until 1612 ns, then run; both change just after a rising clock edge
ven en_b_src 0 pwl(0 {vdd} 412n {vdd} 412.2n 0)
vpre pre_b_src 0 pwl(0 0 1612n 0 1612.2n {vdd})

* Zero input for the 16 cycles after the release, while the common mode
* settles, then one differential level in each track from the one that
* starts at 8410 ns. The levels alternate in sign and cover -0.4 to 0.4 V
* in 100 mV steps.
vinp inp_src 0 pwl(0 0.9 8420n 0.9 8421n 0.950 8820n 0.950 8821n 0.800
+ 9220n 0.800 9221n 1.050 9620n 1.050 9621n 0.700 10020n 0.700 10021n 1.100 10420n 1.100 10421n 0.750
+ 10820n 0.750 10821n 1.000 11220n 1.000 11221n 0.850)
vinn inn_src 0 pwl(0 0.9 8420n 0.9 8421n 0.850 8820n 0.850 8821n 1.000
+ 9220n 1.000 9221n 0.750 9620n 0.750 9621n 1.100 10020n 1.100 10021n 0.700 10420n 0.700 10421n 1.050
+ 10820n 1.050 10821n 0.800 11220n 0.800 11221n 0.950)

.options method=gear maxord=2
.tran 0.1n 11.62u 0 0.5n
.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
run
write model_hold_low.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
.endc
.end
