* Hold loop at DC, shared by the loop and noise benches

* supply, references and the bias leaf
vdd vdd 0 {vdd}
vvcm vcm 0 0.9
iref 0 iref 10u
venable enable 0 {vdd}
vrange range 0 {range*vdd}
xbias vdd 0 iref range enable ibias_p1 ibias_p2 ibias_n1 ibias_n2 vcmi bias

* hold the phases: phi2 high, phi1 and phi1e low
vphi1 phi1 0 0
vphi1n phi1_n 0 {vdd}
vphi1e phi1e 0 0
vphi2 phi2 0 {vdd}
vphi2n phi2_n 0 0
vphi1b phi1b 0 0.9
vphi2b phi2b 0 {0.9+0.9*vdd}
vphi1c phi1c 0 0
vphi2c phi2c 0 {vdd}
vprecharge precharge 0 0
vphi2p phi2p 0 0

* park the inputs, their switches are off in hold
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src inp 100
rinn inn_src inn 100

* The OTA drives outp_ota and outn_ota. Each probe is a series source (vx)
* and a shunt current source (ix), so everything the output drives sits
* beyond it: the flip-around switch, the CMFB sense port and the load. The
* output reset and ties are inside the OTA, off in hold, on the driving side.
xota vdd 0 sumn sump outp_ota outn_ota outp outn vcm ibias_p1 ibias_p2 ibias_n1 ibias_n2
+ enable phi1b phi2b phi1c phi2c precharge phi2p ota
vxp outp_ota outp dc 0 ac 0
vxn outn_ota outn dc 0 ac 0
ixp 0 outp_ota dc 0 ac 0
ixn 0 outn_ota dc 0 ac 0
xsampler vdd 0 inp inn outp outn sump sumn vcmi phi1 phi1_n phi1e phi2 phi2_n sampler

* load the outputs as the next stage does, plus the wire estimates of the top
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_sump sump 0 8f
cw_sumn sumn 0 8f

* In hold both loops close only through capacitors, so the operating point
* would run the OTA open loop. Each capacitor that holds charge gets a bench
* source at the voltage it holds in hold: the sampling capacitors hold the
* output common mode minus vcmi, the flip-around bootstrap capacitors hold
* vdd, and the CMFB capacitors hold vcm minus the replica level. The sense
* and flying capacitors sit in parallel in hold, so one shunt on the control
* node against the output common mode stands for all four.
* The sources are joined through 1 TH, a short at DC and above 6e15 ohm from
* 1 kHz, and noiseless. A 1 Tohm resistor fails here, because picoamperes of
* junction leakage and gmin move the held voltages by volts.
lholdp xsampler.topp holdp 1e12
bholdp holdp sump v=0.9-v(vcmi)
lholdn xsampler.topn holdn 1e12
bholdn holdn sumn v=0.9-v(vcmi)
lbootp xsampler.boost_fap bootp 1e12
vbootp bootp xsampler.lower_fap {vdd}
lbootn xsampler.boost_fan bootn 1e12
vbootn bootn xsampler.lower_fan {vdd}
lcmfb xota.cmfb cmfbhold 1e12
bcmfb cmfbhold 0 v=(v(outp)+v(outn))/2-v(vcm)+v(xota.cmref)
