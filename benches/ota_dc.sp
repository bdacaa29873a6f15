* ota dc gain over the output swing
.param range=0
.param ibias={10u/(1+3*range)}
.param vcmi=0.35

* drive the supply and references
vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vtarget target 0 0

* sink the p bias currents, source the n ones
* The top-source line takes two units and the sink line four, as the bias block feeds them.
ip1 ibias_p1 0 {2*ibias}
ip2 ibias_p2 0 {ibias}
in1 0 ibias_n1 {4*ibias}
in2 0 ibias_n2 {ibias}

* hold the hold-phase levels
venable enable 0 {vdd}
vphi1b phi1b 0 0.9
vphi2b phi2b 0 {0.9+0.9*vdd}
vphi1c phi1c 0 0
vphi2c phi2c 0 {vdd}
vprecharge precharge 0 0
vphi2p phi2p 0 0

* Differential servo. It sets the input so that outp - outn sits at the
* target, and a 1 F low-pass takes it out of the loop above 1 nHz, so the
* AC run at 10 Hz sees the open-loop OTA at that operating point.
bdiff servo_diff 0 v=1e3*(v(target)-v(outp,outn))
rdiff servo_diff diff_held 1e9
cdiff diff_held 0 1
binp inp_dc 0 v={vcmi}+v(diff_held)/2
binn inn_dc 0 v={vcmi}-v(diff_held)/2
vacp inp inp_dc dc 0 ac 0.5
vacn inn inn_dc dc 0 ac 0.5 180

* Common-mode servo. It stands in for the switched-capacitor CMFB at DC,
* whose control node has no DC path, and drives that node directly so that
* the output common mode sits at vcm. Low-passed the same way, so it holds
* the control node still at 10 Hz.
bcm servo_cm 0 v=0.6+1e2*((v(outp)+v(outn))/2-0.9)
rcm servo_cm cm_held 1e9
ccm cm_held 0 1
vcmfb cm_held xdut.cmfb 0

* load the ota as in hold
xdut vdd 0 inp inn outp outn outp outn vcm ibias_p1 ibias_p2 ibias_n1 ibias_n2
+ enable phi1b phi2b phi1c phi2c precharge phi2p ota
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set noaskquit
set gain_min = 1e9
* sweep the held differential level
foreach level -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  alter vtarget dc = $level
  op
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn))/2
  echo "level $level: vod = $&vod vocm = $&vocm cmfb = $&v(xdut.cmfb)"
  ac lin 1 10 10
  let gain = vdb(outp, outn)
  let g = real(gain)
  echo "level $level: gain_db = $&g"
  if g < $gain_min
    set gain_min = $&g
  end
end
echo "gain_min_db = $gain_min"

* read the supply current from a short transient
alter vtarget dc = 0
tran 1n 200n
meas tran idd_avg avg i(vdd) from=100n to=200n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
