rc step of known final value
* 1 V step through 1 kohm into 1 nF: 1 us time constant, final value 1 V
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 10u
.control
set filetype=binary
run
write $rawfile v(out)
.endc
.end
