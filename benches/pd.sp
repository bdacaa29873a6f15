Dousamp power-down supply current, routed sequencer asleep, clock and sine running
.param range=0
.include harness.spice
.include ../build/flow/sequencer.spice

* routed sequencer on the core's supply, driving enable and precharge
xseq clk rst_n sleep range enable precharge ready vdd vss sequencer

* sleep held high, rst_n released after 50 ns
* The reset pulse sets the registers, which the operating point leaves arbitrary.
vsleep sleep_src 0 {vdd}
rsleep sleep_src sleep 1k
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
rrst rst_src rst_n 1k

vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
vinp inp_src 0 sin(0.9 0.2 4.84375meg 0 0 0)
vinn inn_src 0 sin(0.9 -0.2 4.84375meg 0 0 0)

* idd over ten clock periods, so the clock's coupling into vdd averages out
.tran 0.1n 2u 0 0.5n
.control
save i(vdd)
run
meas tran idd avg i(vdd) from=1u to=2u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
