v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/draft/sch.tcl from xschem/draft/ota.txt. Edit the list, not this file.} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=cmsense_p}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=cmsense_n}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=vcm}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=ibias_p1}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=ibias_p2}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=ibias_n1}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=ibias_n2}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=enable}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=phi1b}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=phi2b}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=phi1c}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=phi2c}
T {Folded cascode, PMOS input at vcmi, 10 uA units from the bias currents} -400 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINP L=0.75 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=tail}
T {input pair, 120 uA each; L=0.75 gives more gm for its gate capacitance than L=1, and L=0.5 left the gain near 64 dB} 110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MINN L=0.75 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {inp drives the outn side} 530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPBIAS L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit diode, 10 uA; standard Vt because low-Vt PMOS has several times the output conductance} 950 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MTAIL L=0.5 W=288 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {24 units, 240 uA; 1.6 times the first current, with the output capacitor grown to keep slew and the hold time constant; L=0.5 keeps the gate line light, as at L=0.75 the sources came up late after power-down, the outputs fell to vss under a boosted phi2b and MFLYOUTN saw 2.47 V} 1370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MTOPP L=0.5 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l18 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {12 units, 120 uA output branch, half the tail so that neither cascode starves in slew} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MTOPN L=0.5 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l22 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {12 units, 120 uA output branch} 2210 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPCASP L=1 W=320 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 20 250 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS cascode, 0.29 V left at a 1.1 V output at ss_hot, wide for output resistance there} 110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MPCASN L=1 W=320 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 440 250 0 1 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 220 0 0 {name=l31 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS cascode} 530 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MPCBIAS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 250 0 1 {name=l34 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 820 220 0 0 {name=l35 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {narrow diode, leaves about 0.24 V across the top sources; its gate sits near 0.2 V at ss_cold, too low for the bias pin} 950 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MPCSINK L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l37 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 1280 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 220 0 0 {name=l39 sig_type=std_logic lab=ibias_n2}
C {lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {unit sink from ibias_n2 for the PMOS cascode bias} 1370 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MP2BIAS L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 250 0 1 {name=l42 sig_type=std_logic lab=ibias_p2}
C {lab_pin.sym} 1660 220 0 0 {name=l43 sig_type=std_logic lab=ibias_p2}
C {lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {unit diode} 1790 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MNCSOURCE L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 250 0 1 {name=l46 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2080 220 0 0 {name=l47 sig_type=std_logic lab=ibias_p2}
C {lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {unit source from ibias_p2 for the NMOS cascode bias} 2210 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNBIAS L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=ibias_n1}
C {lab_pin.sym} 20 470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=ibias_n1}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {unit diode, 10 uA; L=3 lifts Vov to cut the sink noise} 110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MSINKP L=3 W=102 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l53 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 440 470 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 440 0 0 {name=l55 sig_type=std_logic lab=ibias_n1}
C {lab_pin.sym} 440 440 0 1 {name=l56 sig_type=std_logic lab=vss}
T {17 units on the fixed bias, 6/3 so that the bias line charges within precharge; 17 and not 18 because the top sources run about 10% below their rating at 0.22 V} 530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MSINKCP L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l57 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 860 470 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 440 0 0 {name=l59 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 860 440 0 1 {name=l60 sig_type=std_logic lab=vss}
T {6 units on the CMFB node; W/L 2 as the fixed units, which the 4/1 units beat in noise by a quarter, still short to keep the control node light} 950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MNCASP L=1.5 W=152 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 470 0 1 {name=l62 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1240 440 0 0 {name=l63 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 1280 440 0 1 {name=l64 sig_type=std_logic lab=vss}
T {NMOS cascode, long for output resistance, wide for Vds above Vdsat at a 0.7 V output} 1370 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MSINKN L=3 W=102 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l65 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1700 470 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 440 0 0 {name=l67 sig_type=std_logic lab=ibias_n1}
C {lab_pin.sym} 1700 440 0 1 {name=l68 sig_type=std_logic lab=vss}
T {17 units on the fixed bias} 1790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MSINKCN L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l69 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2120 470 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 440 0 0 {name=l71 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2120 440 0 1 {name=l72 sig_type=std_logic lab=vss}
T {6 units on the CMFB node} 2210 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNCASN L=1.5 W=152 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 690 0 1 {name=l74 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 660 0 0 {name=l75 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 20 660 0 1 {name=l76 sig_type=std_logic lab=vss}
T {NMOS cascode} 110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MN2BIAS L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l77 sig_type=std_logic lab=ibias_n2}
C {lab_pin.sym} 440 690 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 660 0 0 {name=l79 sig_type=std_logic lab=ibias_n2}
C {lab_pin.sym} 440 660 0 1 {name=l80 sig_type=std_logic lab=vss}
T {unit diode} 530 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MNCBIAS L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l81 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 860 690 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 660 0 0 {name=l83 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 860 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {narrow long diode, puts the folding nodes near 0.4 V, room for the higher sink Vov} 950 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MREFP L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 690 0 1 {name=l86 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1240 660 0 0 {name=l87 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 1280 660 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {replica, one PMOS unit} 1370 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MREFN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1700 690 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 660 0 0 {name=l91 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1700 660 0 1 {name=l92 sig_type=std_logic lab=vss}
T {replica of one CMFB unit at one PMOS unit, the control level of a balanced sink} 1790 700 0 0 0.2 0.2 {}
T {Switched-capacitor CMFB, sense 2 units and switched 2 units per side} -400 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 660 0 0 {name=CSENSEP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 630 0 1 {name=l93 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2100 690 0 1 {name=l94 sig_type=std_logic lab=cmsense_p}
T {sense capacitor unit, 53 fF} 2210 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=CSENSEP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l95 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 910 0 1 {name=l96 sig_type=std_logic lab=cmsense_p}
T {sense capacitor unit, 53 fF} 110 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 880 0 0 {name=CFLYP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l97 sig_type=std_logic lab=flyctlp}
C {lab_pin.sym} 420 910 0 1 {name=l98 sig_type=std_logic lab=flyoutp}
T {switched capacitor unit, 53 fF; two units a side keep the correction per cycle against the larger CMFB gates} 530 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 880 0 0 {name=CFLYP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 850 0 1 {name=l99 sig_type=std_logic lab=flyctlp}
C {lab_pin.sym} 840 910 0 1 {name=l100 sig_type=std_logic lab=flyoutp}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MFLYCMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l101 sig_type=std_logic lab=flyoutp}
C {lab_pin.sym} 1280 910 0 1 {name=l102 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1240 880 0 0 {name=l103 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1280 880 0 1 {name=l104 sig_type=std_logic lab=vss}
T {boosted, 7 kohm at 1.1 V and ss_cold} 1370 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MFLYOUTP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l105 sig_type=std_logic lab=flyoutp}
C {lab_pin.sym} 1700 910 0 1 {name=l106 sig_type=std_logic lab=cmsense_p}
C {lab_pin.sym} 1660 880 0 0 {name=l107 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1700 880 0 1 {name=l108 sig_type=std_logic lab=vss}
T {boosted, 7 kohm at 1.1 V and ss_cold} 1790 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 880 0 0 {name=MFLYREFP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l109 sig_type=std_logic lab=flyctlp}
C {lab_pin.sym} 2120 910 0 1 {name=l110 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 2080 880 0 0 {name=l111 sig_type=std_logic lab=phi1c}
C {lab_pin.sym} 2120 880 0 1 {name=l112 sig_type=std_logic lab=vss}
T {plain phase; low Vt because the control node sits near 0.8 V at ss_cold} 2210 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MFLYCTLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l113 sig_type=std_logic lab=flyctlp}
C {lab_pin.sym} 20 1130 0 1 {name=l114 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 1100 0 0 {name=l115 sig_type=std_logic lab=phi2c}
C {lab_pin.sym} 20 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {plain phase, low Vt} 110 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1100 0 0 {name=CSENSEN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l117 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 420 1130 0 1 {name=l118 sig_type=std_logic lab=cmsense_n}
T {sense capacitor unit, 53 fF} 530 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1100 0 0 {name=CSENSEN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1070 0 1 {name=l119 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 840 1130 0 1 {name=l120 sig_type=std_logic lab=cmsense_n}
T {sense capacitor unit, 53 fF} 950 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1100 0 0 {name=CFLYN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l121 sig_type=std_logic lab=flyctln}
C {lab_pin.sym} 1260 1130 0 1 {name=l122 sig_type=std_logic lab=flyoutn}
T {switched capacitor unit, 53 fF} 1370 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1100 0 0 {name=CFLYN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 1 {name=l123 sig_type=std_logic lab=flyctln}
C {lab_pin.sym} 1680 1130 0 1 {name=l124 sig_type=std_logic lab=flyoutn}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MFLYCMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l125 sig_type=std_logic lab=flyoutn}
C {lab_pin.sym} 2120 1130 0 1 {name=l126 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2080 1100 0 0 {name=l127 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2120 1100 0 1 {name=l128 sig_type=std_logic lab=vss}
T {boosted, 7 kohm at 1.1 V and ss_cold} 2210 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MFLYOUTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l129 sig_type=std_logic lab=flyoutn}
C {lab_pin.sym} 20 1350 0 1 {name=l130 sig_type=std_logic lab=cmsense_n}
C {lab_pin.sym} -20 1320 0 0 {name=l131 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 20 1320 0 1 {name=l132 sig_type=std_logic lab=vss}
T {boosted, 7 kohm at 1.1 V and ss_cold} 110 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1320 0 0 {name=MFLYREFN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l133 sig_type=std_logic lab=flyctln}
C {lab_pin.sym} 440 1350 0 1 {name=l134 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 400 1320 0 0 {name=l135 sig_type=std_logic lab=phi1c}
C {lab_pin.sym} 440 1320 0 1 {name=l136 sig_type=std_logic lab=vss}
T {plain phase; low Vt because the control node sits near 0.8 V at ss_cold} 530 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1320 0 0 {name=MFLYCTLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l137 sig_type=std_logic lab=flyctln}
C {lab_pin.sym} 860 1350 0 1 {name=l138 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 820 1320 0 0 {name=l139 sig_type=std_logic lab=phi2c}
C {lab_pin.sym} 860 1320 0 1 {name=l140 sig_type=std_logic lab=vss}
T {plain phase, low Vt} 950 1360 0 0 0.2 0.2 {}
T {Differential output capacitor, 1.75 pF, sets the noise bandwidth in hold} -400 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1320 0 0 {name=COUT1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 1 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 1350 0 1 {name=l142 sig_type=std_logic lab=outn}
T {125 fF unit; 14 units hold the time constant of the OTA at 1.6 times its first current, so the output noise power falls by that factor} 1370 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1320 0 0 {name=COUT2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1290 0 1 {name=l143 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 1350 0 1 {name=l144 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1320 0 0 {name=COUT3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1290 0 1 {name=l145 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 1350 0 1 {name=l146 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=COUT4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l147 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1570 0 1 {name=l148 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1540 0 0 {name=COUT5 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=l149 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 1570 0 1 {name=l150 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1540 0 0 {name=COUT6 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1510 0 1 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 1570 0 1 {name=l152 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1540 0 0 {name=COUT7 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1510 0 1 {name=l153 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 1570 0 1 {name=l154 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1540 0 0 {name=COUT8 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1510 0 1 {name=l155 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 1570 0 1 {name=l156 sig_type=std_logic lab=outp}
T {outp on the bottom plate from here, so each output carries half of the bottom-plate parasitic and a common-mode step stays common mode} 1790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1540 0 0 {name=COUT9 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1510 0 1 {name=l157 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 1570 0 1 {name=l158 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=COUT10 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l159 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1790 0 1 {name=l160 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1760 0 0 {name=COUT11 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 1790 0 1 {name=l162 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1760 0 0 {name=COUT12 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1730 0 1 {name=l163 sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 1790 0 1 {name=l164 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1760 0 0 {name=COUT13 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1730 0 1 {name=l165 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 1790 0 1 {name=l166 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1760 0 0 {name=COUT14 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1730 0 1 {name=l167 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 1790 0 1 {name=l168 sig_type=std_logic lab=outp}
T {Output reset and ties to vcm in track} -400 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1760 0 0 {name=MRESET L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 1790 0 1 {name=l170 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 1760 0 0 {name=l171 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2120 1760 0 1 {name=l172 sig_type=std_logic lab=vss}
T {boosted reset, 2 kohm at 1.1 V and ss_cold} 2210 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MTIEP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l173 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2010 0 1 {name=l174 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 1980 0 0 {name=l175 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 20 1980 0 1 {name=l176 sig_type=std_logic lab=vss}
T {boosted tie, 5 kohm at 1.1 V and ss_cold} 110 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1980 0 0 {name=MTIEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l177 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 2010 0 1 {name=l178 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 1980 0 0 {name=l179 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 440 1980 0 1 {name=l180 sig_type=std_logic lab=vss}
T {boosted tie, 5 kohm at 1.1 V and ss_cold} 530 2020 0 0 0.2 0.2 {}
T {Power-down, output pull-downs delayed until the boosted phases have dropped} -400 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1980 0 0 {name=MPDINVP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2010 0 1 {name=l182 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 820 1980 0 0 {name=l183 sig_type=std_logic lab=enable}
C {lab_pin.sym} 860 1980 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {enable inverter} 950 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1980 0 0 {name=MPDINVN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 1 {name=l185 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 1280 2010 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1980 0 0 {name=l187 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1280 1980 0 1 {name=l188 sig_type=std_logic lab=vss}
T {enable inverter} 1370 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1980 0 0 {name=CPDN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1950 0 1 {name=l189 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 1680 2010 0 1 {name=l190 sig_type=std_logic lab=vss}
T {load, so the fast enable edge cannot kick powerdown past the rails} 1790 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1980 0 0 {name=MDLYP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2010 0 1 {name=l192 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 2080 1980 0 0 {name=l193 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 2120 1980 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {fast rise on wake-up} 2210 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MDLYN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l195 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 20 2230 0 1 {name=l196 sig_type=std_logic lab=dlys}
C {lab_pin.sym} -20 2200 0 0 {name=l197 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 20 2200 0 1 {name=l198 sig_type=std_logic lab=vss}
T {small switch; the long device below sets the delay, so the wake-up edge couples little charge into delayed} 110 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=MDLYS L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l199 sig_type=std_logic lab=dlys}
C {lab_pin.sym} 440 2230 0 1 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2200 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2200 0 1 {name=l202 sig_type=std_logic lab=vss}
T {long device, gate fixed at vdd; its weak current delays the output pull-downs by 11 to 19 ns} 530 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2200 0 0 {name=CDLY model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2170 0 1 {name=l203 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 840 2230 0 1 {name=l204 sig_type=std_logic lab=vss}
T {delay capacitor} 950 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2200 0 0 {name=MLATEP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2230 0 1 {name=l206 sig_type=std_logic lab=pulldown}
C {lab_pin.sym} 1240 2200 0 0 {name=l207 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1280 2200 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {delayed power-down level} 1370 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2200 0 0 {name=MLATEN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 1 {name=l209 sig_type=std_logic lab=pulldown}
C {lab_pin.sym} 1700 2230 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2200 0 0 {name=l211 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1700 2200 0 1 {name=l212 sig_type=std_logic lab=vss}
T {delayed power-down level} 1790 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2200 0 0 {name=MPDOUTP L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l213 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 2230 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2200 0 0 {name=l215 sig_type=std_logic lab=pulldown}
C {lab_pin.sym} 2120 2200 0 1 {name=l216 sig_type=std_logic lab=vss}
T {output pull-down, weak so the outputs fall over some 20 ns and the sense capacitors cannot kick cmfb below vss} 2210 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=MPDOUTN L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l217 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2450 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2420 0 0 {name=l219 sig_type=std_logic lab=pulldown}
C {lab_pin.sym} 20 2420 0 1 {name=l220 sig_type=std_logic lab=vss}
T {output pull-down, weak as MPDOUTP} 110 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2420 0 0 {name=MPDCMFB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2390 0 1 {name=l221 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 440 2450 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2420 0 0 {name=l223 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 440 2420 0 1 {name=l224 sig_type=std_logic lab=vss}
T {control node pull-down, strong against the sense-capacitor kick} 530 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=MPDREF L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2390 0 1 {name=l225 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 860 2450 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2420 0 0 {name=l227 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 860 2420 0 1 {name=l228 sig_type=std_logic lab=vss}
T {replica pull-down} 950 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2420 0 0 {name=MPDN1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l229 sig_type=std_logic lab=ibias_n1}
C {lab_pin.sym} 1280 2450 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2420 0 0 {name=l231 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 1280 2420 0 1 {name=l232 sig_type=std_logic lab=vss}
T {diode off} 1370 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2420 0 0 {name=MPDN2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2390 0 1 {name=l233 sig_type=std_logic lab=ibias_n2}
C {lab_pin.sym} 1700 2450 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2420 0 0 {name=l235 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 1700 2420 0 1 {name=l236 sig_type=std_logic lab=vss}
T {diode off} 1790 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2420 0 0 {name=MPDNCAS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2390 0 1 {name=l237 sig_type=std_logic lab=ncascode}
C {lab_pin.sym} 2120 2450 0 1 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2420 0 0 {name=l239 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 2120 2420 0 1 {name=l240 sig_type=std_logic lab=vss}
T {cascode off} 2210 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=MPDFOLDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l241 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 2670 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2640 0 0 {name=l243 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 20 2640 0 1 {name=l244 sig_type=std_logic lab=vss}
T {folding node clamp, so the falling outputs cannot pull it below vss through the cascode} 110 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2640 0 0 {name=MPDFOLDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2610 0 1 {name=l245 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 440 2670 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2640 0 0 {name=l247 sig_type=std_logic lab=powerdown}
C {lab_pin.sym} 440 2640 0 1 {name=l248 sig_type=std_logic lab=vss}
T {folding node clamp, as MPDFOLDP} 530 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2640 0 0 {name=MPDPCAS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2610 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2670 0 1 {name=l250 sig_type=std_logic lab=pcascode}
C {lab_pin.sym} 820 2640 0 0 {name=l251 sig_type=std_logic lab=enable}
C {lab_pin.sym} 860 2640 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {cascode off} 950 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2640 0 0 {name=MPDSOURCEP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2670 0 1 {name=l254 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1240 2640 0 0 {name=l255 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1280 2640 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {holds the cascode source at vdd, else the rising cascode gate lifts it above the n-well} 1370 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2640 0 0 {name=MPDSOURCEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2610 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2670 0 1 {name=l258 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 1660 2640 0 0 {name=l259 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1700 2640 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {same for the n side} 1790 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2640 0 0 {name=MPDP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2610 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2670 0 1 {name=l262 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 2080 2640 0 0 {name=l263 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2120 2640 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {diode off} 2210 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MPDP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2890 0 1 {name=l266 sig_type=std_logic lab=ibias_p2}
C {lab_pin.sym} -20 2860 0 0 {name=l267 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 2860 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {diode off} 110 2900 0 0 0.2 0.2 {}
