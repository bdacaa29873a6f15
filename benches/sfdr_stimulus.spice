* SFDR stimulus at 10 MS/s, input at 31/64 fs
.include harness.spice
.include drive.spice

* 10 MHz clock, rising at 10 ns + k 100 ns; high is track for the fraction duty
.param duty=0.5 vicm=0.9 phase=0
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n {duty*100n-0.2n} 100n)

* power-down until 112 ns, precharge until 412 ns, then run; both change just after a rising clock edge, as logic clocked on it would
ven en_b_src 0 pwl(0 {vdd} 112n {vdd} 112.2n 0)
vpre pre_b_src 0 pwl(0 0 412n 0 412.2n {vdd})

* 0.8 Vpp differential at 31/64 of 10 MHz
vinp inp_src 0 sin({vicm} 0.2 4.84375meg 0 0 {phase})
vinn inn_src 0 sin({vicm} -0.2 4.84375meg 0 0 {phase})
