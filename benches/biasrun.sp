bias block at both ranges, from power-down
.param range=0
* supplies and stimulus
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 10u
ven en_src 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_src enable 50
vrg rg_src 0 {range*vdd}
rrg rg_src range 50

xdut vdd vss iref_pin range enable p1 p2 n1 n2 vcmi bias

* next stage: diode-connected loads like the OTA's, current read through 0 V sources
vmp1 vdd p1d 0
xlp1 p1 p1 p1d vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
vmp2 vdd p2d 0
xlp2 p2 p2 p2d vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
vmn1 n1s 0 0
xln1 n1 n1 n1s 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
vmn2 n2s 0 0
xln2 n2 n2 n2s 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
* sampler bottom plates and OTA gates hang on the lines
cp1 p1 0 200f
cp2 p2 0 200f
cn1 n1 0 200f
cn2 n2 0 200f

.tran 0.5n 600n
.control
run
meas tran ip1 avg i(vmp1) from=500n to=600n
meas tran ip2 avg i(vmp2) from=500n to=600n
meas tran in1 avg i(vmn1) from=500n to=600n
meas tran in2 avg i(vmn2) from=500n to=600n
meas tran vcmi_v avg v(vcmi) from=500n to=600n
meas tran idd avg i(vdd) from=500n to=600n
meas tran idd_pd avg i(vdd) from=50n to=100n
let ip1_ua = abs(ip1)*1e6
let ip2_ua = abs(ip2)*1e6
let in1_ua = in1*1e6
let in2_ua = in2*1e6
* own supply current: the vdd current less what the sources deliver to the loads
let idd_ua = -idd*1e6 - in1_ua - in2_ua
let pd_ua = -idd_pd*1e6
echo "ip1_ua = $&ip1_ua"
echo "ip2_ua = $&ip2_ua"
echo "in1_ua = $&in1_ua"
echo "in2_ua = $&in2_ua"
echo "idd_ua = $&idd_ua"
echo "pd_ua = $&pd_ua"
* settling: last time the n1 current is outside 0.1 % of its final value
let ipf = i(vmn1)
meas tran ifinal avg ipf from=550n to=600n
let band = abs(ipf - ifinal) - 1e-3*abs(ifinal)
meas tran tlast when band=0 cross=last
let settle_ns = (tlast - 100.2e-9)*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
