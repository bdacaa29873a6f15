* Sampler switches at 0.7, 0.9 and 1.1 V

* Drive supplies and references
vvdd vdd 0 {vdd}
vvcmi vcmi 0 0.35

* Drive clocks at 10 MHz, phi1e falling 1 ns before phi1
vphi1 phi1_drive 0 pulse(0 {vdd} 1n 0.2n 0.2n 46.8n 100n)
rphi1 phi1_drive phi1 50
vphi1_n phi1_n_drive 0 pulse({vdd} 0 1n 0.2n 0.2n 46.8n 100n)
rphi1_n phi1_n_drive phi1_n 50
vphi1e phi1e_drive 0 pulse(0 {vdd} 1n 0.2n 0.2n 45.8n 100n)
rphi1e phi1e_drive phi1e 50
vphi2 phi2_drive 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
rphi2 phi2_drive phi2 50
vphi2_n phi2_n_drive 0 pulse({vdd} 0 50n 0.2n 0.2n 46.8n 100n)
rphi2_n phi2_n_drive phi2_n 50

* Ramp each input 0.2 V across its level in track, and each output in hold.
* The summing nodes sit on vcmi through ammeters, so the ramp current through
* the switch is read exactly.
vinp1 inp1_drive 0 pwl(0 0.7 228n 0.7 229n 0.60 233n 0.80 238n 0.7)
rinp1 inp1_drive inp1 100
vinn1 inn1_drive 0 pwl(0 0.7 228n 0.7 229n 0.60 233n 0.80 238n 0.7)
rinn1 inn1_drive inn1 100
voutp1 outp1 0 pwl(0 0.7 268n 0.7 269n 0.60 273n 0.80 278n 0.7)
voutn1 outn1 0 pwl(0 0.7 268n 0.7 269n 0.60 273n 0.80 278n 0.7)
vsump1 sump1 vcmi 0
vsumn1 sumn1 vcmi 0
xs1 vdd 0 inp1 inn1 outp1 outn1 sump1 sumn1 vcmi phi1 phi1_n phi1e phi2 phi2_n sampler
vinp2 inp2_drive 0 pwl(0 0.9 228n 0.9 229n 0.80 233n 1.00 238n 0.9)
rinp2 inp2_drive inp2 100
vinn2 inn2_drive 0 pwl(0 0.9 228n 0.9 229n 0.80 233n 1.00 238n 0.9)
rinn2 inn2_drive inn2 100
voutp2 outp2 0 pwl(0 0.9 268n 0.9 269n 0.80 273n 1.00 278n 0.9)
voutn2 outn2 0 pwl(0 0.9 268n 0.9 269n 0.80 273n 1.00 278n 0.9)
vsump2 sump2 vcmi 0
vsumn2 sumn2 vcmi 0
xs2 vdd 0 inp2 inn2 outp2 outn2 sump2 sumn2 vcmi phi1 phi1_n phi1e phi2 phi2_n sampler
vinp3 inp3_drive 0 pwl(0 1.1 228n 1.1 229n 1.00 233n 1.20 238n 1.1)
rinp3 inp3_drive inp3 100
vinn3 inn3_drive 0 pwl(0 1.1 228n 1.1 229n 1.00 233n 1.20 238n 1.1)
rinn3 inn3_drive inn3 100
voutp3 outp3 0 pwl(0 1.1 268n 1.1 269n 1.00 273n 1.20 278n 1.1)
voutn3 outn3 0 pwl(0 1.1 268n 1.1 269n 1.00 273n 1.20 278n 1.1)
vsump3 sump3 vcmi 0
vsumn3 sumn3 vcmi 0
xs3 vdd 0 inp3 inn3 outp3 outn3 sump3 sumn3 vcmi phi1 phi1_n phi1e phi2 phi2_n sampler

* Step the tracking instance by 0.8 V differential during each hold. Its
* summing nodes are free on the bottom-plate switches with the OTA input load.
vinp4 inp4_drive 0 pulse(0.7 1.1 50n 1n 1n 99n 200n)
rinp4 inp4_drive inp4 100
vinn4 inn4_drive 0 pulse(1.1 0.7 50n 1n 1n 99n 200n)
rinn4 inn4_drive inn4 100
voutp4 outp4 0 0.7
voutn4 outn4 0 1.1
csump4 sump4 0 100f
csumn4 sumn4 0 100f
xs4 vdd 0 inp4 inn4 outp4 outn4 sump4 sumn4 vcmi phi1 phi1_n phi1e phi2 phi2_n sampler

.control
save v(inp1) v(inn1) v(outp1) v(outn1) v(xs1.topp) v(xs1.topn) v(xs1.gate_inp) v(xs1.gate_inn)
save vsump1#branch vsumn1#branch v(inp2) v(inn2) v(outp2) v(outn2) v(xs2.topp) v(xs2.topn)
save v(xs2.gate_inp) v(xs2.gate_inn) vsump2#branch vsumn2#branch v(inp3) v(inn3) v(outp3) v(outn3)
save v(xs3.topp) v(xs3.topn) v(xs3.gate_inp) v(xs3.gate_inn) vsump3#branch vsumn3#branch v(vdd) vvdd#branch
save v(xs4.topp) v(xs4.topn) v(sump4) v(sumn4) v(phi1) v(phi1_n) v(phi1e) v(phi2)
save v(phi2_n) v(sumn3) v(sump3) v(vcmi) v(xs3.boost_fan) v(xs3.boost_fap) v(xs3.boost_inn) v(xs3.boost_inp)
save v(xs3.cas_fan) v(xs3.cas_fap) v(xs3.cas_inn) v(xs3.cas_inp) v(xs3.ctl_fan) v(xs3.ctl_fap) v(xs3.ctl_inn) v(xs3.ctl_inp)
save v(xs3.gate_fan) v(xs3.gate_fap) v(xs3.hold_fan) v(xs3.hold_fap) v(xs3.hold_inn) v(xs3.hold_inp) v(xs3.lower_fan) v(xs3.lower_fap)
save v(xs3.lower_inn) v(xs3.lower_inp) v(inn4) v(inp4) v(outn4) v(outp4) v(xs4.boost_fan) v(xs4.boost_fap)
save v(xs4.boost_inn) v(xs4.boost_inp) v(xs4.cas_fan) v(xs4.cas_fap) v(xs4.cas_inn) v(xs4.cas_inp) v(xs4.ctl_fan) v(xs4.ctl_fap)
save v(xs4.ctl_inn) v(xs4.ctl_inp) v(xs4.gate_fan) v(xs4.gate_fap) v(xs4.gate_inn) v(xs4.gate_inp) v(xs4.hold_fan) v(xs4.hold_fap)
save v(xs4.hold_inn) v(xs4.hold_inp) v(xs4.lower_fan) v(xs4.lower_fap) v(xs4.lower_inn) v(xs4.lower_inp)

* Run three clock periods
tran 0.1n 300n 0 0.2n

* Read resistance at the middle of each ramp
define mx(a, b) 0.5*(a + b + abs(a - b))
let ron_in = 0
let ron_fa = 0
let vgs_min = 10
let r = (v(inp1) - v(xs1.topp))/i(vsump1)
meas tran r_in_p1 find r at=231n
let r = (v(outp1) - v(xs1.topp))/i(vsump1)
meas tran r_fa_p1 find r at=271n
let vgs = v(xs1.gate_inp) - v(inp1)
meas tran vgs_p1 min vgs from=210n to=227n
let ron_in = mx(ron_in, r_in_p1)
let ron_fa = mx(ron_fa, r_fa_p1)
let vgs_min = -mx(-vgs_min, -vgs_p1)
let r = (v(inn1) - v(xs1.topn))/i(vsumn1)
meas tran r_in_n1 find r at=231n
let r = (v(outn1) - v(xs1.topn))/i(vsumn1)
meas tran r_fa_n1 find r at=271n
let vgs = v(xs1.gate_inn) - v(inn1)
meas tran vgs_n1 min vgs from=210n to=227n
let ron_in = mx(ron_in, r_in_n1)
let ron_fa = mx(ron_fa, r_fa_n1)
let vgs_min = -mx(-vgs_min, -vgs_n1)
let r = (v(inp2) - v(xs2.topp))/i(vsump2)
meas tran r_in_p2 find r at=231n
let r = (v(outp2) - v(xs2.topp))/i(vsump2)
meas tran r_fa_p2 find r at=271n
let vgs = v(xs2.gate_inp) - v(inp2)
meas tran vgs_p2 min vgs from=210n to=227n
let ron_in = mx(ron_in, r_in_p2)
let ron_fa = mx(ron_fa, r_fa_p2)
let vgs_min = -mx(-vgs_min, -vgs_p2)
let r = (v(inn2) - v(xs2.topn))/i(vsumn2)
meas tran r_in_n2 find r at=231n
let r = (v(outn2) - v(xs2.topn))/i(vsumn2)
meas tran r_fa_n2 find r at=271n
let vgs = v(xs2.gate_inn) - v(inn2)
meas tran vgs_n2 min vgs from=210n to=227n
let ron_in = mx(ron_in, r_in_n2)
let ron_fa = mx(ron_fa, r_fa_n2)
let vgs_min = -mx(-vgs_min, -vgs_n2)
let r = (v(inp3) - v(xs3.topp))/i(vsump3)
meas tran r_in_p3 find r at=231n
let r = (v(outp3) - v(xs3.topp))/i(vsump3)
meas tran r_fa_p3 find r at=271n
let vgs = v(xs3.gate_inp) - v(inp3)
meas tran vgs_p3 min vgs from=210n to=227n
let ron_in = mx(ron_in, r_in_p3)
let ron_fa = mx(ron_fa, r_fa_p3)
let vgs_min = -mx(-vgs_min, -vgs_p3)
let r = (v(inn3) - v(xs3.topn))/i(vsumn3)
meas tran r_in_n3 find r at=231n
let r = (v(outn3) - v(xs3.topn))/i(vsumn3)
meas tran r_fa_n3 find r at=271n
let vgs = v(xs3.gate_inn) - v(inn3)
meas tran vgs_n3 min vgs from=210n to=227n
let ron_in = mx(ron_in, r_in_n3)
let ron_fa = mx(ron_fa, r_fa_n3)
let vgs_min = -mx(-vgs_min, -vgs_n3)

* Take the tracking time constant from the 63% and 86% points
let vdiff = v(xs4.topp) - v(xs4.topn) - v(sump4) + v(sumn4)
meas tran t63 when vdiff=-0.1056 td=200n fall=1
meas tran t86 when vdiff=-0.2918 td=200n fall=1
let track_f3db_mhz = 1e-6/(2*3.14159265*(t86 - t63))

* Find the largest terminal pair and junction forward bias at 1.1 V and stepped
let vmax = 0
let vfwd = -10
let vmax = mx(vmax, vecmax(abs(v(inp3)-v(xs3.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_inp)-v(xs3.topp))))
let vmax = mx(vmax, vecmax(abs(v(inp3)-v(xs3.topp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_inp)-v(xs3.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(inp3)-v(xs3.lower_inp))))
let vmax = mx(vmax, vecmax(abs(-v(phi1_n))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs3.lower_inp))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.lower_inp))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.hold_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.hold_inp)-v(xs3.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(vdd))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs3.hold_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.hold_inp))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.cas_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_inp)-v(xs3.hold_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_inp)-v(xs3.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.boost_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_inp)-v(xs3.ctl_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_inp)-v(xs3.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs3.ctl_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.ctl_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs3.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_inp)-v(xs3.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.cas_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_inp)-v(xs3.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs3.cas_inp))))
let vmax = mx(vmax, vecmax(abs(v(inn3)-v(xs3.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_inn)-v(xs3.topn))))
let vmax = mx(vmax, vecmax(abs(v(inn3)-v(xs3.topn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_inn)-v(xs3.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(inn3)-v(xs3.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs3.lower_inn))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.lower_inn))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.hold_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.hold_inn)-v(xs3.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs3.hold_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.hold_inn))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.cas_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_inn)-v(xs3.hold_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_inn)-v(xs3.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.boost_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_inn)-v(xs3.ctl_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_inn)-v(xs3.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs3.ctl_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.ctl_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs3.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_inn)-v(xs3.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.cas_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_inn)-v(xs3.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs3.cas_inn))))
let vmax = mx(vmax, vecmax(abs(v(outp3)-v(xs3.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_fap)-v(xs3.topp))))
let vmax = mx(vmax, vecmax(abs(v(outp3)-v(xs3.topp))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_fap)-v(xs3.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(outp3)-v(xs3.lower_fap))))
let vmax = mx(vmax, vecmax(abs(-v(phi2_n))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs3.lower_fap))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.lower_fap))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.hold_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.hold_fap)-v(xs3.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(vdd))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs3.hold_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.hold_fap))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.cas_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_fap)-v(xs3.hold_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_fap)-v(xs3.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.boost_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_fap)-v(xs3.ctl_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_fap)-v(xs3.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs3.ctl_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.ctl_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs3.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_fap)-v(xs3.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.cas_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_fap)-v(xs3.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs3.cas_fap))))
let vmax = mx(vmax, vecmax(abs(v(outn3)-v(xs3.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_fan)-v(xs3.topn))))
let vmax = mx(vmax, vecmax(abs(v(outn3)-v(xs3.topn))))
let vmax = mx(vmax, vecmax(abs(v(xs3.gate_fan)-v(xs3.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(outn3)-v(xs3.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs3.lower_fan))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.lower_fan))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.hold_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.hold_fan)-v(xs3.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs3.hold_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.hold_fan))))
let vmax = mx(vmax, vecmax(abs(-v(xs3.cas_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_fan)-v(xs3.hold_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_fan)-v(xs3.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.boost_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.boost_fan)-v(xs3.ctl_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_fan)-v(xs3.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs3.ctl_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.ctl_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs3.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.ctl_fan)-v(xs3.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs3.cas_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs3.cas_fan)-v(xs3.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs3.cas_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi1e)-v(vcmi))))
let vmax = mx(vmax, vecmax(abs(v(phi1e)-v(sump3))))
let vmax = mx(vmax, vecmax(abs(v(sump3)-v(vcmi))))
let vmax = mx(vmax, vecmax(abs(v(phi1e)-v(sumn3))))
let vmax = mx(vmax, vecmax(abs(v(sumn3)-v(vcmi))))
let vfwd = mx(vfwd, vecmax(-v(xs3.topp)))
let vfwd = mx(vfwd, vecmax(-v(inp3)))
let vfwd = mx(vfwd, vecmax(-v(xs3.lower_inp)))
let vfwd = mx(vfwd, vecmax(v(xs3.hold_inp)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.hold_inp)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs3.boost_inp)))
let vfwd = mx(vfwd, vecmax(v(xs3.gate_inp)-v(xs3.boost_inp)))
let vfwd = mx(vfwd, vecmax(v(xs3.ctl_inp)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.ctl_inp)))
let vfwd = mx(vfwd, vecmax(-v(xs3.gate_inp)))
let vfwd = mx(vfwd, vecmax(-v(xs3.cas_inp)))
let vfwd = mx(vfwd, vecmax(-v(xs3.topn)))
let vfwd = mx(vfwd, vecmax(-v(inn3)))
let vfwd = mx(vfwd, vecmax(-v(xs3.lower_inn)))
let vfwd = mx(vfwd, vecmax(v(xs3.hold_inn)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.hold_inn)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs3.boost_inn)))
let vfwd = mx(vfwd, vecmax(v(xs3.gate_inn)-v(xs3.boost_inn)))
let vfwd = mx(vfwd, vecmax(v(xs3.ctl_inn)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.ctl_inn)))
let vfwd = mx(vfwd, vecmax(-v(xs3.gate_inn)))
let vfwd = mx(vfwd, vecmax(-v(xs3.cas_inn)))
let vfwd = mx(vfwd, vecmax(-v(outp3)))
let vfwd = mx(vfwd, vecmax(-v(xs3.lower_fap)))
let vfwd = mx(vfwd, vecmax(v(xs3.hold_fap)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.hold_fap)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs3.boost_fap)))
let vfwd = mx(vfwd, vecmax(v(xs3.gate_fap)-v(xs3.boost_fap)))
let vfwd = mx(vfwd, vecmax(v(xs3.ctl_fap)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.ctl_fap)))
let vfwd = mx(vfwd, vecmax(-v(xs3.gate_fap)))
let vfwd = mx(vfwd, vecmax(-v(xs3.cas_fap)))
let vfwd = mx(vfwd, vecmax(-v(outn3)))
let vfwd = mx(vfwd, vecmax(-v(xs3.lower_fan)))
let vfwd = mx(vfwd, vecmax(v(xs3.hold_fan)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.hold_fan)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs3.boost_fan)))
let vfwd = mx(vfwd, vecmax(v(xs3.gate_fan)-v(xs3.boost_fan)))
let vfwd = mx(vfwd, vecmax(v(xs3.ctl_fan)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs3.ctl_fan)))
let vfwd = mx(vfwd, vecmax(-v(xs3.gate_fan)))
let vfwd = mx(vfwd, vecmax(-v(xs3.cas_fan)))
let vfwd = mx(vfwd, vecmax(-v(sump3)))
let vfwd = mx(vfwd, vecmax(-v(vcmi)))
let vfwd = mx(vfwd, vecmax(-v(sumn3)))
let vmax = mx(vmax, vecmax(abs(v(inp4)-v(xs4.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_inp)-v(xs4.topp))))
let vmax = mx(vmax, vecmax(abs(v(inp4)-v(xs4.topp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_inp)-v(xs4.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(inp4)-v(xs4.lower_inp))))
let vmax = mx(vmax, vecmax(abs(-v(phi1_n))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs4.lower_inp))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.lower_inp))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.hold_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.hold_inp)-v(xs4.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(vdd))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs4.hold_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.hold_inp))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.cas_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_inp)-v(xs4.hold_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_inp)-v(xs4.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.boost_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_inp)-v(xs4.ctl_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_inp)-v(xs4.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs4.ctl_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.ctl_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs4.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_inp)-v(xs4.lower_inp))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.cas_inp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_inp)-v(xs4.gate_inp))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs4.cas_inp))))
let vmax = mx(vmax, vecmax(abs(v(inn4)-v(xs4.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_inn)-v(xs4.topn))))
let vmax = mx(vmax, vecmax(abs(v(inn4)-v(xs4.topn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_inn)-v(xs4.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(inn4)-v(xs4.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs4.lower_inn))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.lower_inn))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.hold_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.hold_inn)-v(xs4.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs4.hold_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.hold_inn))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.cas_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_inn)-v(xs4.hold_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_inn)-v(xs4.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.boost_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_inn)-v(xs4.ctl_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_inn)-v(xs4.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs4.ctl_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.ctl_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1)-v(xs4.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_inn)-v(xs4.lower_inn))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.cas_inn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_inn)-v(xs4.gate_inn))))
let vmax = mx(vmax, vecmax(abs(v(phi1_n)-v(xs4.cas_inn))))
let vmax = mx(vmax, vecmax(abs(v(outp4)-v(xs4.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_fap)-v(xs4.topp))))
let vmax = mx(vmax, vecmax(abs(v(outp4)-v(xs4.topp))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_fap)-v(xs4.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(outp4)-v(xs4.lower_fap))))
let vmax = mx(vmax, vecmax(abs(-v(phi2_n))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs4.lower_fap))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.lower_fap))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.hold_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.hold_fap)-v(xs4.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(vdd))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs4.hold_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.hold_fap))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.cas_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_fap)-v(xs4.hold_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_fap)-v(xs4.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.boost_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_fap)-v(xs4.ctl_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_fap)-v(xs4.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs4.ctl_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.ctl_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs4.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_fap)-v(xs4.lower_fap))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.cas_fap))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_fap)-v(xs4.gate_fap))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs4.cas_fap))))
let vmax = mx(vmax, vecmax(abs(v(outn4)-v(xs4.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_fan)-v(xs4.topn))))
let vmax = mx(vmax, vecmax(abs(v(outn4)-v(xs4.topn))))
let vmax = mx(vmax, vecmax(abs(v(xs4.gate_fan)-v(xs4.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(outn4)-v(xs4.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs4.lower_fan))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.lower_fan))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.hold_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.hold_fan)-v(xs4.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs4.hold_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.hold_fan))))
let vmax = mx(vmax, vecmax(abs(-v(xs4.cas_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_fan)-v(xs4.hold_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_fan)-v(xs4.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.boost_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.boost_fan)-v(xs4.ctl_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_fan)-v(xs4.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs4.ctl_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.ctl_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2)-v(xs4.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.ctl_fan)-v(xs4.lower_fan))))
let vmax = mx(vmax, vecmax(abs(v(vdd)-v(xs4.cas_fan))))
let vmax = mx(vmax, vecmax(abs(v(xs4.cas_fan)-v(xs4.gate_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi2_n)-v(xs4.cas_fan))))
let vmax = mx(vmax, vecmax(abs(v(phi1e)-v(vcmi))))
let vmax = mx(vmax, vecmax(abs(v(phi1e)-v(sump4))))
let vmax = mx(vmax, vecmax(abs(v(sump4)-v(vcmi))))
let vmax = mx(vmax, vecmax(abs(v(phi1e)-v(sumn4))))
let vmax = mx(vmax, vecmax(abs(v(sumn4)-v(vcmi))))
let vfwd = mx(vfwd, vecmax(-v(xs4.topp)))
let vfwd = mx(vfwd, vecmax(-v(inp4)))
let vfwd = mx(vfwd, vecmax(-v(xs4.lower_inp)))
let vfwd = mx(vfwd, vecmax(v(xs4.hold_inp)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.hold_inp)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs4.boost_inp)))
let vfwd = mx(vfwd, vecmax(v(xs4.gate_inp)-v(xs4.boost_inp)))
let vfwd = mx(vfwd, vecmax(v(xs4.ctl_inp)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.ctl_inp)))
let vfwd = mx(vfwd, vecmax(-v(xs4.gate_inp)))
let vfwd = mx(vfwd, vecmax(-v(xs4.cas_inp)))
let vfwd = mx(vfwd, vecmax(-v(xs4.topn)))
let vfwd = mx(vfwd, vecmax(-v(inn4)))
let vfwd = mx(vfwd, vecmax(-v(xs4.lower_inn)))
let vfwd = mx(vfwd, vecmax(v(xs4.hold_inn)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.hold_inn)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs4.boost_inn)))
let vfwd = mx(vfwd, vecmax(v(xs4.gate_inn)-v(xs4.boost_inn)))
let vfwd = mx(vfwd, vecmax(v(xs4.ctl_inn)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.ctl_inn)))
let vfwd = mx(vfwd, vecmax(-v(xs4.gate_inn)))
let vfwd = mx(vfwd, vecmax(-v(xs4.cas_inn)))
let vfwd = mx(vfwd, vecmax(-v(outp4)))
let vfwd = mx(vfwd, vecmax(-v(xs4.lower_fap)))
let vfwd = mx(vfwd, vecmax(v(xs4.hold_fap)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.hold_fap)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs4.boost_fap)))
let vfwd = mx(vfwd, vecmax(v(xs4.gate_fap)-v(xs4.boost_fap)))
let vfwd = mx(vfwd, vecmax(v(xs4.ctl_fap)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.ctl_fap)))
let vfwd = mx(vfwd, vecmax(-v(xs4.gate_fap)))
let vfwd = mx(vfwd, vecmax(-v(xs4.cas_fap)))
let vfwd = mx(vfwd, vecmax(-v(outn4)))
let vfwd = mx(vfwd, vecmax(-v(xs4.lower_fan)))
let vfwd = mx(vfwd, vecmax(v(xs4.hold_fan)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.hold_fan)))
let vfwd = mx(vfwd, vecmax(v(vdd)-v(xs4.boost_fan)))
let vfwd = mx(vfwd, vecmax(v(xs4.gate_fan)-v(xs4.boost_fan)))
let vfwd = mx(vfwd, vecmax(v(xs4.ctl_fan)-v(vdd)))
let vfwd = mx(vfwd, vecmax(-v(xs4.ctl_fan)))
let vfwd = mx(vfwd, vecmax(-v(xs4.gate_fan)))
let vfwd = mx(vfwd, vecmax(-v(xs4.cas_fan)))
let vfwd = mx(vfwd, vecmax(-v(sump4)))
let vfwd = mx(vfwd, vecmax(-v(vcmi)))
let vfwd = mx(vfwd, vecmax(-v(sumn4)))

* Average the bootstrap supply current of one sampler
meas tran ivdd avg i(vvdd) from=100n to=300n
let idd_ua = -1e6*ivdd/4

let vgs_ratio_min = vgs_min/v(vdd)[0]
echo ron_in_ohm = $&ron_in
echo ron_fa_ohm = $&ron_fa
echo vgs_ratio_min = $&vgs_ratio_min
echo track_f3db_mhz = $&track_f3db_mhz
echo vmax_pair_v = $&vmax
echo vfwd_max_v = $&vfwd
echo idd_ua = $&idd_ua
.endc

.end
