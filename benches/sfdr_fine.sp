Dousamp SFDR at 10 MS/s with tight transient accuracy
.param range=0
.include sfdr_stimulus.spice

* ten times tighter than the project's reltol, and a 10 ps step
.options method=gear maxord=2 reltol=1e-5
.tran 0.01n 9.32u 0 10p
.control
save v(clk) v(outp) v(outn) i(vdd)
run
write sfdr.raw v(clk) v(outp) v(outn) i(vdd)
.endc
.end
