Dousamp held levels at 10 MS/s, for the model
.param range=0
.include harness.spice
.include drive.spice

* 10 MHz clock, rising at 10 ns + k 100 ns; high is track
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)

* power-down until 112 ns, precharge until 412 ns, then run; both change just after a rising clock edge
ven en_b_src 0 pwl(0 {vdd} 112n {vdd} 112.2n 0)
vpre pre_b_src 0 pwl(0 0 412n 0 412.2n {vdd})

* Zero input for the 24 cycles after the release, while the common mode
* settles, then one differential level in each track from the one that
* starts at 2910 ns. The levels alternate in sign, as samples near fs/2 do,
* and cover -0.4 to 0.4 V in 50 mV steps.
vinp inp_src 0 pwl(0 0.9 2920n 0.9 2921n 0.925 3020n 0.925 3021n 0.850
+ 3120n 0.850 3121n 0.975 3220n 0.975 3221n 0.800 3320n 0.800 3321n 1.025 3420n 1.025 3421n 0.750
+ 3520n 0.750 3521n 1.075 3620n 1.075 3621n 0.700 3720n 0.700 3721n 1.100 3820n 1.100 3821n 0.725
+ 3920n 0.725 3921n 1.050 4020n 1.050 4021n 0.775 4120n 0.775 4121n 1.000 4220n 1.000 4221n 0.825
+ 4320n 0.825 4321n 0.950 4420n 0.950 4421n 0.875)
vinn inn_src 0 pwl(0 0.9 2920n 0.9 2921n 0.875 3020n 0.875 3021n 0.950
+ 3120n 0.950 3121n 0.825 3220n 0.825 3221n 1.000 3320n 1.000 3321n 0.775 3420n 0.775 3421n 1.050
+ 3520n 1.050 3521n 0.725 3620n 0.725 3621n 1.100 3720n 1.100 3721n 0.700 3820n 0.700 3821n 1.075
+ 3920n 1.075 3921n 0.750 4020n 0.750 4021n 1.025 4120n 1.025 4121n 0.800 4220n 0.800 4221n 0.975
+ 4320n 0.975 4321n 0.850 4420n 0.850 4421n 0.925)

.options method=gear maxord=2
.tran 0.1n 4.52u 0 0.5n
.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
run
write model_hold.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.phi1e) v(xdut.phi2)
.endc
.end
