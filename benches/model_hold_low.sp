Dousamp held levels at 2.5 MS/s on the low range, for the model
.param range=1
.include harness.spice
.include drive.spice

* 2.5 MHz clock, rising at 10 ns + k 400 ns; high is track
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 199.8n 400n)

* power-down until 412 ns, precharge until 1612 ns, then run; both change just after a rising clock edge
ven en_b_src 0 pwl(0 {vdd} 412n {vdd} 412.2n 0)
vpre pre_b_src 0 pwl(0 0 1612n 0 1612.2n {vdd})

* Zero input for the four cycles after the release, then one differential
* level in each track from the one that starts at 3210 ns. The levels
* alternate in sign and cover -0.4 to 0.4 V in 100 mV steps.
vinp inp_src 0 pwl(0 0.9 3620n 0.9 3621n 0.950 4020n 0.950 4021n 0.800
+ 4420n 0.800 4421n 1.050 4820n 1.050 4821n 0.700 5220n 0.700 5221n 1.100 5620n 1.100 5621n 0.750
+ 6020n 0.750 6021n 1.000 6420n 1.000 6421n 0.850)
vinn inn_src 0 pwl(0 0.9 3620n 0.9 3621n 0.850 4020n 0.850 4021n 1.000
+ 4420n 1.000 4421n 0.750 4820n 0.750 4821n 1.100 5220n 1.100 5221n 0.700 5620n 0.700 5621n 1.050
+ 6020n 1.050 6021n 0.800 6420n 0.800 6421n 0.950)

.options method=gear maxord=2
.tran 0.1n 6.82u 0 0.5n
.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
run
write model_hold_low.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
.endc
.end
