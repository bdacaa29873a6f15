* ota hold loop transient
.param range=0
.param ibias={10u/(1+3*range)}
.param vcmi=0.35
.param period={100n*(1+3*range)}
.param half={period/2}
.param boost={0.9+0.9*vdd}
.param cycles=10

* drive the supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vvcmi vcmi 0 {vcmi}

* sink the p bias currents, source the n ones
* The top-source line takes two units and the sink line four, as the bias block feeds them.
ip1 ibias_p1 0 {2*ibias}
ip2 ibias_p2 0 {ibias}
in1 0 ibias_n1 {4*ibias}
in2 0 ibias_n2 {ibias}
venable enable 0 {vdd}

* clock the ota phases through 50 ohm, track first
vphi1b phi1b_src 0 pulse({boost} 0.9 {half-1.5n} 0.2n 0.2n {half+1.3n} {period})
vphi2b phi2b_src 0 pulse(0.9 {boost} {half} 0.2n 0.2n {half-1.7n} {period})
vphi1c phi1c_src 0 pulse({vdd} 0 {half-1.5n} 0.2n 0.2n {half+1.3n} {period})
vphi2c phi2c_src 0 pulse(0 {vdd} {half} 0.2n 0.2n {half-1.7n} {period})
rphi1b phi1b_src phi1b 50
rphi2b phi2b_src phi2b 50
rphi1c phi1c_src phi1c 50
rphi2c phi2c_src phi2c 50

* run, with the precharge holds off
vprecharge precharge 0 0
vphi2p phi2p 0 0

* control the sampler stand-in switches
vtrack track 0 pulse(1 0 {half-1.5n} 0.2n 0.2n {half+1.3n} {period})
vearly early 0 pulse(1 0 {half-2n} 0.2n 0.2n {half+1.8n} {period})
vhold hold 0 pulse(0 1 {half} 0.2n 0.2n {half-1.7n} {period})
.model input_switch sw vt=0.5 vh=0.05 ron=150 roff=1e12
.model plate_switch sw vt=0.5 vh=0.05 ron=200 roff=1e12
.model flip_switch sw vt=0.5 vh=0.05 ron=500 roff=1e12

* Differential input: -0.4 V until the last track phase, then +0.4 V. The
* clock runs at 2.5 MHz on the low range.
.param tstep={(cycles-1)*period+10n}
vinp sourcep 0 pwl(0 0.7 {tstep} 0.7 {tstep+1n} 1.1)
vinn sourcen 0 pwl(0 1.1 {tstep} 1.1 {tstep+1n} 0.7)
rsourcep sourcep drivep 100
rsourcen sourcen driven 100

* build the p half, sump to the ota inn pin
sinputp drivep platep track 0 input_switch
sbottomp sump vcmi early 0 plate_switch
sflipp platep outp hold 0 flip_switch
cflipp platep sump 1p
cparp sump 0 30f

* build the n half
sinputn driven platen track 0 input_switch
sbottomn sumn vcmi early 0 plate_switch
sflipn platen outn hold 0 flip_switch
cflipn platen sumn 1p
cparn sumn 0 30f

* load the ota, sense ports on the outputs
xdut vdd 0 sumn sump outp outn outp outn vcm ibias_p1 ibias_p2 ibias_n1 ibias_n2
+ enable phi1b phi2b phi1c phi2c precharge phi2p ota
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Start the CMFB control node at 0.65 V, below its balanced level at every
* corner, so the run shows the common-mode loop pulling the outputs to vcm.
.ic v(xdut.cmfb)=0.65

.options method=gear
.csparam cycles={cycles}
.csparam period={period}
.control
set noaskquit
save outp outn xdut.cmfb vdd#branch
let tend = cycles*period
tran 20p $&tend

* report the common mode at the end of every hold
let k = 0
while k < cycles
  let t_end = (k + 1)*period - 1.6n
  meas tran outp_k find v(outp) at=$&t_end
  meas tran outn_k find v(outn) at=$&t_end
  let cm_mv = ((outp_k + outn_k)/2 - 0.9)*1000
  echo "hold $&k: output common mode error $&cm_mv mV"
  let k = k + 1
end

* measure the last hold
let t_start = (cycles - 0.5)*period + 0.2n
let t_stop = cycles*period - 1.6n
meas tran vp_end find v(outp) at=$&t_stop
meas tran vn_end find v(outn) at=$&t_stop
let vod_end = vp_end - vn_end
let error_mv = (vod_end - 0.4)*1000
let cm_end_mv = ((vp_end + vn_end)/2 - 0.9)*1000
echo "error_mv = $&error_mv"
echo "cm_end_mv = $&cm_end_mv"

* Settling time constant, from the last crossings of 1% and 0.1% of the
* step, where the loop is linear at both ranges.
let vod = v(outp) - v(outn)
let err = abs(vod - vod_end)
let win = (time gt t_start)*(time lt t_stop)
let over1 = win*(err gt 0.004)
let over01 = win*(err gt 0.0004)
let t1 = vecmax(over1*time)
let t01 = vecmax(over01*time)
let tau_ns = (t01 - t1)/ln(10)*1e9
echo "tau_ns = $&tau_ns"
let settle1_ns = (t1 - t_start)*1e9
echo "settle1_ns = $&settle1_ns"
let overshoot_mv = (vecmax(win*vod) - vod_end)*1000
echo "overshoot_mv = $&overshoot_mv"

* Take slew as the steepest edge of the slower output, skipping the first
* 1 ns of hold where the flip-around charge sharing steps the outputs.
let slope_p = abs(deriv(v(outp)))
let slope_n = abs(deriv(v(outn)))
let swin = (time gt t_start + 1n)*(time lt t_stop)
let slew_p = vecmax(swin*slope_p)/1e6
let slew_n = vecmax(swin*slope_n)/1e6
let slew_vus = slew_p
if slew_n < slew_p
  let slew_vus = slew_n
end
echo "slew_vus = $&slew_vus"

* average the supply current over the last hold
meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_stop
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
