Sampler input switch resistance against input level, for the model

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

* One sampler at one input level. Both inputs ramp 0.2 V across the level in
* the third track phase, and the summing nodes sit on vcmi through ammeters,
* so the current through each switch is read exactly.
.subckt rung vdd vcmi phi1 phi1_n phi1e phi2 phi2_n level=0.9
vinp inp_drive 0 pwl(0 {level} 228n {level} 229n {level-0.1} 233n {level+0.1} 238n {level})
rinp inp_drive inp 100
vinn inn_drive 0 pwl(0 {level} 228n {level} 229n {level-0.1} 233n {level+0.1} 238n {level})
rinn inn_drive inn 100
voutp outp 0 0.9
voutn outn 0 0.9
vsump sump vcmi 0
vsumn sumn vcmi 0
xs vdd 0 inp inn outp outn sump sumn vcmi phi1 phi1_n phi1e phi2 phi2_n sampler
.ends

* Levels 0.6 to 1.2 V in 100 mV steps, beyond the 0.7 to 1.1 V that a full-scale input reaches
x1 vdd vcmi phi1 phi1_n phi1e phi2 phi2_n rung level=0.60
x2 vdd vcmi phi1 phi1_n phi1e phi2 phi2_n rung level=0.70
x3 vdd vcmi phi1 phi1_n phi1e phi2 phi2_n rung level=0.80
x4 vdd vcmi phi1 phi1_n phi1e phi2 phi2_n rung level=0.90
x5 vdd vcmi phi1 phi1_n phi1e phi2 phi2_n rung level=1.00
x6 vdd vcmi phi1 phi1_n phi1e phi2 phi2_n rung level=1.10
x7 vdd vcmi phi1 phi1_n phi1e phi2 phi2_n rung level=1.20

.control
set levels = ( 0.60 0.70 0.80 0.90 1.00 1.10 1.20 )

* Save the ramped nodes and ammeters
foreach rung 1 2 3 4 5 6 7
  save v(x{$rung}.inp) v(x{$rung}.inn) v(x{$rung}.xs.topp) v(x{$rung}.xs.topn)
  save v.x{$rung}.vsump#branch v.x{$rung}.vsumn#branch
end

* Run three clock periods, so that the bootstrap capacitors are charged
tran 0.1n 240n 0 0.2n

* Read each switch's resistance at the middle of its ramp
foreach rung 1 2 3 4 5 6 7
  set level = $levels[$rung]
  let r_p = (v(x{$rung}.inp) - v(x{$rung}.xs.topp))/i(v.x{$rung}.vsump)
  let r_n = (v(x{$rung}.inn) - v(x{$rung}.xs.topn))/i(v.x{$rung}.vsumn)
  meas tran ron_p find r_p at=231n
  meas tran ron_n find r_n at=231n
  echo "switch_level = $level ron_p_ohm = $&ron_p ron_n_ohm = $&ron_n"
end
.endc

.end
