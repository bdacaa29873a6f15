Dousamp power-down supply current, clock and sine running
.param range=0
.include harness.spice
.include drive.spice

vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
ven en_b_src 0 {vdd}
vpre pre_b_src 0 0
vinp inp_src 0 sin(0.9 0.2 4.84375meg 0 0 0)
vinn inn_src 0 sin(0.9 -0.2 4.84375meg 0 0 0)

.tran 0.1n 2u 0 0.5n
.control
save i(vdd)
run
meas tran idd avg i(vdd) from=1u to=2u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
