Dousamp wake-up with a chosen precharge count at 10 MS/s
.param range=0 cycles=3
.include harness.spice
.include drive.spice

vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)

* released at 112 ns, just after a rising clock edge, with precharge held for the chosen count of cycles
ven en_b_src 0 pwl(0 {vdd} 112n {vdd} 112.2n 0)
vpre pre_b_src 0 pwl(0 0 {112n + cycles*100n} 0 {112.2n + cycles*100n} {vdd})

vinp inp_src 0 1.05
vinn inn_src 0 0.75

.options method=gear maxord=2
.tran 0.1n 3.32u 0 0.5n
.control
save v(clk) v(outp) v(outn) i(vdd) v(vcm) v(precharge) v(enable) v(xdut.ibias_n1) v(xdut.ibias_p1) v(xdut.xota.pcascode) v(xdut.xota.cmfb) v(xdut.xota.cmref) v(xdut.phi1b) v(xdut.phi2b) v(xdut.phi2p) v(xdut.xota.ncascode) v(xdut.xbias.vp)
run
write wake_counts.raw v(clk) v(outp) v(outn) i(vdd) v(vcm) v(precharge) v(enable) v(xdut.ibias_n1) v(xdut.ibias_p1) v(xdut.xota.pcascode) v(xdut.xota.cmfb) v(xdut.xota.cmref) v(xdut.phi1b) v(xdut.phi2b) v(xdut.phi2p) v(xdut.xota.ncascode) v(xdut.xbias.vp)
.endc
.end
