Dousamp hold loop gain, differential and common mode
.param range=0
.include holdloop.spice

.control
set noaskquit
op

* check the operating point and the shunts
let op_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
let sum_p = abs(v(sump) - v(vcmi))
let sum_n = abs(v(sumn) - v(vcmi))
let op_sum_mv = 1000*sum_p
if sum_n > sum_p
  let op_sum_mv = 1000*sum_n
end
let cmfb_v = v(xota.cmfb)
let cmref_v = v(xota.cmref)
let boost_v = v(xsampler.boost_fap) - v(xsampler.lower_fap)
let hold_v = v(xsampler.topp) - v(sump)
echo "cmfb_v = $&cmfb_v"
echo "cmref_v = $&cmref_v"
echo "boost_held_v = $&boost_v"
echo "sample_held_v = $&hold_v"
echo "op_cm_mv = $&op_cm_mv"
echo "op_sum_mv = $&op_sum_mv"
let op_bad = (abs(op_cm_mv) gt 20) + (op_sum_mv gt 20)
if op_bad > 0
  set op_failed
end

* Loop gain by double injection (Tian, Middlebrook). Tv = -v(driver)/v(load)
* with the series sources driven and Ti = -i(driver)/i(load) with the shunt
* sources driven, i(load) through vx and i(driver) = i(load) - ix. Then
* 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), so T = (Tv*Ti - 1)/(Tv + Ti + 2),
* positive at low frequency for negative feedback. The modes use
* antiphase (differential) or in-phase (common mode) injection on both sides.
* The formula matches the return ratio of a two-pole loop with finite driver
* and load impedances to 1e-10.
alter @vxp[acmag]=1
alter @vxn[acmag]=1
alter @vxn[acphase]=180
ac dec 40 1e3 1e10
let tv = -(v(outp_ota) - v(outn_ota))/(v(outp) - v(outn))
alter @vxp[acmag]=0
alter @vxn[acmag]=0
alter @ixp[acmag]=1
alter @ixn[acmag]=1
alter @ixn[acphase]=180
ac dec 40 1e3 1e10
let load = i(vxp) - i(vxn)
let ti = -(load - 2)/load
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugf when t_db=0 fall=1
meas ac phase_ugf find t_deg when t_db=0 fall=1
let dc_db = t_db[0]
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf

* repeat in common mode
alter @ixp[acmag]=0
alter @ixn[acmag]=0
alter @ixn[acphase]=0
alter @vxp[acmag]=1
alter @vxn[acmag]=1
alter @vxn[acphase]=0
ac dec 40 1e3 1e10
let tv_cm = -(v(outp_ota) + v(outn_ota))/(v(outp) + v(outn))
alter @vxp[acmag]=0
alter @vxn[acmag]=0
alter @ixp[acmag]=1
alter @ixn[acmag]=1
ac dec 40 1e3 1e10
let load = i(vxp) + i(vxn)
let ti = -(load - 2)/load
let tv = ac3.tv_cm
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac ugf_cm when t_db=0 fall=1
meas ac phase_ugf_cm find t_deg when t_db=0 fall=1
let dc_cm_db = t_db[0]
let ugf_cm_mhz = ugf_cm/1e6
let pm_cm_deg = 180 + phase_ugf_cm

echo "dc_db = $&ac2.dc_db"
echo "ugf_mhz = $&ac2.ugf_mhz"
echo "dc_cm_db = $&dc_cm_db"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
if $?op_failed
  echo "operating point off by more than 20 mV, so pm_deg and pm_cm_deg are not printed"
else
  echo "pm_deg = $&ac2.pm_deg"
  echo "pm_cm_deg = $&pm_cm_deg"
end
.endc
.end
