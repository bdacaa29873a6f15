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
set sides = ( inp inn fap fan )
set tracks = ( inp inn outp outn )
set tops = ( topp topn topp topn )
set phases = ( phi1 phi1 phi2 phi2 )
set phases_n = ( phi1_n phi1_n phi2_n phi2_n )

* Save the ramped nodes and ammeters
save v(vdd) vvdd#branch v(vcmi) v(phi1) v(phi1_n) v(phi1e) v(phi2) v(phi2_n)
foreach level 1 2 3 4
  save v(inp$level) v(inn$level) v(outp$level) v(outn$level) v(xs{$level}.topp) v(xs{$level}.topn)
  save v(xs{$level}.gate_inp) v(xs{$level}.gate_inn) v(sump$level) v(sumn$level)
end
foreach level 1 2 3
  save vsump{$level}#branch vsumn{$level}#branch
end

* Save every inner node of the two stressed instances
foreach level 3 4
  foreach side inp inn fap fan
    save v(xs{$level}.boost_$side) v(xs{$level}.cas_$side) v(xs{$level}.ctl_$side) v(xs{$level}.gate_$side)
    save v(xs{$level}.hold_$side) v(xs{$level}.lower_$side)
  end
end

* Run three clock periods
tran 0.1n 300n 0 0.2n

* Read resistance at the middle of each ramp
define mx(a, b) 0.5*(a + b + abs(a - b))
let ron_in = 0
let ron_fa = 0
let vgs_min = 10
foreach level 1 2 3
  foreach side p n
    let r = (v(in$side$level) - v(xs{$level}.top$side))/i(vsum$side$level)
    meas tran r_in_$side$level find r at=231n
    let r = (v(out$side$level) - v(xs{$level}.top$side))/i(vsum$side$level)
    meas tran r_fa_$side$level find r at=271n
    let vgs = v(xs{$level}.gate_in$side) - v(in$side$level)
    meas tran vgs_$side$level min vgs from=210n to=227n
    let ron_in = mx(ron_in, r_in_$side$level)
    let ron_fa = mx(ron_fa, r_fa_$side$level)
    let vgs_min = -mx(-vgs_min, -vgs_$side$level)
  end
end

* Take the tracking time constant from the 63% and 86% points
let vdiff = v(xs4.topp) - v(xs4.topn) - v(sump4) + v(sumn4)
meas tran t63 when vdiff=-0.1056 td=200n fall=1
meas tran t86 when vdiff=-0.2918 td=200n fall=1
let track_f3db_mhz = 1e-6/(2*3.14159265*(t86 - t63))

* Find the largest terminal pair and junction forward bias at 1.1 V and stepped.
* Each pair is one device's gate-source, gate-drain or drain-source, from the
* sampler's device list; gate to bulk is left out while the channel is inverted.
let vmax = 0
let vfwd = -10
foreach level 3 4
  set x = xs$level
  foreach k 1 2 3 4
    set s = $sides[$k]
    set track = $tracks[$k]$level
    set top = $tops[$k]
    set phase = $phases[$k]
    set phase_n = $phases_n[$k]

    * pairs of the main, plate and hold devices
    let vmax = mx(vmax, vecmax(abs(v($track) - v({$x}.gate_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.gate_$s) - v({$x}.$top))))
    let vmax = mx(vmax, vecmax(abs(v($track) - v({$x}.$top))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.gate_$s) - v({$x}.lower_$s))))
    let vmax = mx(vmax, vecmax(abs(v($track) - v({$x}.lower_$s))))
    let vmax = mx(vmax, vecmax(abs(v($phase_n) - v({$x}.lower_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.lower_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.hold_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.hold_$s) - v({$x}.lower_$s))))
    let vmax = mx(vmax, vecmax(abs(v($phase) - v(vdd))))
    let vmax = mx(vmax, vecmax(abs(v($phase) - v({$x}.hold_$s))))
    let vmax = mx(vmax, vecmax(abs(v(vdd) - v({$x}.hold_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.cas_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.cas_$s) - v({$x}.hold_$s))))

    * pairs of the boost, control and discharge devices
    let vmax = mx(vmax, vecmax(abs(v(vdd) - v({$x}.gate_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.boost_$s) - v({$x}.gate_$s))))
    let vmax = mx(vmax, vecmax(abs(v(vdd) - v({$x}.boost_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.boost_$s) - v({$x}.ctl_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.ctl_$s) - v({$x}.gate_$s))))
    let vmax = mx(vmax, vecmax(abs(v($phase) - v({$x}.ctl_$s))))
    let vmax = mx(vmax, vecmax(abs(v(vdd) - v({$x}.ctl_$s))))
    let vmax = mx(vmax, vecmax(abs(v($phase) - v({$x}.lower_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.ctl_$s) - v({$x}.lower_$s))))
    let vmax = mx(vmax, vecmax(abs(v(vdd) - v({$x}.cas_$s))))
    let vmax = mx(vmax, vecmax(abs(v({$x}.cas_$s) - v({$x}.gate_$s))))
    let vmax = mx(vmax, vecmax(abs(v($phase_n) - v({$x}.cas_$s))))
    let vmax = mx(vmax, vecmax(abs(v($phase_n))))

    * junctions: NMOS drains and sources over vss, PMOS ones under their n-well
    let vfwd = mx(vfwd, vecmax(-v($track)))
    let vfwd = mx(vfwd, vecmax(-v({$x}.$top)))
    let vfwd = mx(vfwd, vecmax(-v({$x}.lower_$s)))
    let vfwd = mx(vfwd, vecmax(-v({$x}.hold_$s)))
    let vfwd = mx(vfwd, vecmax(-v({$x}.ctl_$s)))
    let vfwd = mx(vfwd, vecmax(-v({$x}.gate_$s)))
    let vfwd = mx(vfwd, vecmax(-v({$x}.cas_$s)))
    let vfwd = mx(vfwd, vecmax(v({$x}.hold_$s) - v(vdd)))
    let vfwd = mx(vfwd, vecmax(v(vdd) - v({$x}.boost_$s)))
    let vfwd = mx(vfwd, vecmax(v({$x}.gate_$s) - v({$x}.boost_$s)))
    let vfwd = mx(vfwd, vecmax(v({$x}.ctl_$s) - v(vdd)))
  end

  * bottom-plate switches
  foreach sum sump$level sumn$level
    let vmax = mx(vmax, vecmax(abs(v(phi1e) - v(vcmi))))
    let vmax = mx(vmax, vecmax(abs(v($sum) - v(vcmi))))
    let vmax = mx(vmax, vecmax(abs(v(phi1e) - v($sum))))
    let vfwd = mx(vfwd, vecmax(-v($sum)))
    let vfwd = mx(vfwd, vecmax(-v(vcmi)))
  end
end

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
