Dousamp held levels at 10 MS/s, for the model
.param range=0
.include harness.spice
.include drive.spice

* 10 MHz clock, rising at 10 ns + k 100 ns; high is track
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)

* power-down until 112 ns, precharge until 412 ns, then run; both change just after a rising clock edge
ven en_b_src 0 pwl(0 {vdd} 112n {vdd} 112.2n 0)
vpre pre_b_src 0 pwl(0 0 412n 0 412.2n {vdd})

* Zero input for the eight cycles after the release, then one differential
* level in each track from the one that starts at 1210 ns. The levels
* alternate in sign, as samples near fs/2 do, and cover -0.4 to 0.4 V in
* 50 mV steps.
vinp inp_src 0 pwl(0 0.9 1320n 0.9 1321n 0.925 1420n 0.925 1421n 0.850
+ 1520n 0.850 1521n 0.975 1620n 0.975 1621n 0.800 1720n 0.800 1721n 1.025 1820n 1.025 1821n 0.750
+ 1920n 0.750 1921n 1.075 2020n 1.075 2021n 0.700 2120n 0.700 2121n 1.100 2220n 1.100 2221n 0.725
+ 2320n 0.725 2321n 1.050 2420n 1.050 2421n 0.775 2520n 0.775 2521n 1.000 2620n 1.000 2621n 0.825
+ 2720n 0.825 2721n 0.950 2820n 0.950 2821n 0.875)
vinn inn_src 0 pwl(0 0.9 1320n 0.9 1321n 0.875 1420n 0.875 1421n 0.950
+ 1520n 0.950 1521n 0.825 1620n 0.825 1621n 1.000 1720n 1.000 1721n 0.775 1820n 0.775 1821n 1.050
+ 1920n 1.050 1921n 0.725 2020n 0.725 2021n 1.100 2120n 1.100 2121n 0.700 2220n 0.700 2221n 1.075
+ 2320n 1.075 2321n 0.750 2420n 0.750 2421n 1.025 2520n 1.025 2521n 0.800 2620n 0.800 2621n 0.975
+ 2720n 0.975 2721n 0.850 2820n 0.850 2821n 0.925)

.options method=gear maxord=2
.tran 0.1n 2.92u 0 0.5n
.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
run
write model_hold.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
.endc
.end
