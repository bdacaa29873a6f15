Dousamp SFDR at 10 MS/s, input at 31/64 fs
.param range=0
.include sfdr_stimulus.spice

.options method=gear maxord=2
.tran 0.1n 9.32u 0 0.5n
.control
save v(clk) v(outp) v(outn) i(vdd)
run
write sfdr.raw v(clk) v(outp) v(outn) i(vdd)
.endc
.end
