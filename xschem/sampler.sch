v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/draft/sch.tcl from xschem/draft/sampler.txt. Edit the list, not this file.} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=sump}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=sumn}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=vcmi}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=phi1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=phi1_n}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=phi1e}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=phi2}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=phi2_n}
T {Bootstrapped switches after Abo and Gray. The bootstrap capacitor charges to vdd while its switch is off} -400 -370 0 0 0.3 0.3 {}
T {and its lower plate is switched to the tracked terminal while on, so the gate sits about vdd above it.} -400 -340 0 0 0.3 0.3 {}
T {The input switches track inp/inn (the driven input). The flip-around switches track outp/outn, the OTA} -400 -310 0 0 0.3 0.3 {}
T {outputs, because they are driven at turn-on while topp/topn float with the held sample.} -400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSinp L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=topp}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gate_inp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input switch, 150 ohm at ss_cold} 110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CBinp model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=boost_inp}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=lower_inp}
T {bootstrap MIM, linear and above the devices; its own parasitics stay small} 530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MBinp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l7 sig_type=std_logic lab=lower_inp}
C {lab_pin.sym} 860 30 0 1 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=gate_inp}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {lower plate to inp while on, gate boosted} 950 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MCinp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 sig_type=std_logic lab=lower_inp}
C {lab_pin.sym} 1280 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {lower plate to vss while off} 1370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MHinp L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=lower_inp}
C {lab_pin.sym} 1700 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=hold_inp}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {holds the lower plate at vss until the gate is up} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MIinp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l20 sig_type=std_logic lab=hold_inp}
C {lab_pin.sym} 2080 0 0 0 {name=l21 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2120 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {releases the hold at turn-off, no static current} 2210 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MJinp L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 sig_type=std_logic lab=hold_inp}
C {lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l25 sig_type=std_logic lab=cas_inp}
C {lab_pin.sym} 20 220 0 1 {name=l26 sig_type=std_logic lab=vss}
T {senses the gate through the cascode} 110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MPinp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 250 0 1 {name=l28 sig_type=std_logic lab=boost_inp}
C {lab_pin.sym} 400 220 0 0 {name=l29 sig_type=std_logic lab=gate_inp}
C {lab_pin.sym} 440 220 0 1 {name=l30 sig_type=std_logic lab=boost_inp}
T {charges upper plate, n-well on the boosted plate} 530 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MTinp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l31 sig_type=std_logic lab=boost_inp}
C {lab_pin.sym} 860 250 0 1 {name=l32 sig_type=std_logic lab=gate_inp}
C {lab_pin.sym} 820 220 0 0 {name=l33 sig_type=std_logic lab=ctl_inp}
C {lab_pin.sym} 860 220 0 1 {name=l34 sig_type=std_logic lab=boost_inp}
T {upper plate to gate, n-well on the boosted plate} 950 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MYinp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 250 0 1 {name=l36 sig_type=std_logic lab=ctl_inp}
C {lab_pin.sym} 1240 220 0 0 {name=l37 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1280 220 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {holds MT off while off} 1370 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNinp L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l39 sig_type=std_logic lab=ctl_inp}
C {lab_pin.sym} 1700 250 0 1 {name=l40 sig_type=std_logic lab=lower_inp}
C {lab_pin.sym} 1660 220 0 0 {name=l41 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1700 220 0 1 {name=l42 sig_type=std_logic lab=vss}
T {starts MT at turn-on, long against leakage} 1790 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MKinp L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l43 sig_type=std_logic lab=ctl_inp}
C {lab_pin.sym} 2120 250 0 1 {name=l44 sig_type=std_logic lab=lower_inp}
C {lab_pin.sym} 2080 220 0 0 {name=l45 sig_type=std_logic lab=gate_inp}
C {lab_pin.sym} 2120 220 0 1 {name=l46 sig_type=std_logic lab=vss}
T {keeps MT gate on the lower plate, long against leakage} 2210 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MDinp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 sig_type=std_logic lab=gate_inp}
C {lab_pin.sym} 20 470 0 1 {name=l48 sig_type=std_logic lab=cas_inp}
C {lab_pin.sym} -20 440 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l50 sig_type=std_logic lab=vss}
T {cascode, gate at vdd so MX never sees the boosted gate} 110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MXinp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l51 sig_type=std_logic lab=cas_inp}
C {lab_pin.sym} 440 470 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 440 0 0 {name=l53 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 440 440 0 1 {name=l54 sig_type=std_logic lab=vss}
T {discharges the gate while off} 530 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MSinn L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l55 sig_type=std_logic lab=topn}
C {lab_pin.sym} 860 470 0 1 {name=l56 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 440 0 0 {name=l57 sig_type=std_logic lab=gate_inn}
C {lab_pin.sym} 860 440 0 1 {name=l58 sig_type=std_logic lab=vss}
T {input switch, 150 ohm at ss_cold} 950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 440 0 0 {name=CBinn model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l59 sig_type=std_logic lab=boost_inn}
C {lab_pin.sym} 1260 470 0 1 {name=l60 sig_type=std_logic lab=lower_inn}
T {bootstrap MIM, linear and above the devices; its own parasitics stay small} 1370 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MBinn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l61 sig_type=std_logic lab=lower_inn}
C {lab_pin.sym} 1700 470 0 1 {name=l62 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1660 440 0 0 {name=l63 sig_type=std_logic lab=gate_inn}
C {lab_pin.sym} 1700 440 0 1 {name=l64 sig_type=std_logic lab=vss}
T {lower plate to inn while on, gate boosted} 1790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MCinn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l65 sig_type=std_logic lab=lower_inn}
C {lab_pin.sym} 2120 470 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 440 0 0 {name=l67 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 2120 440 0 1 {name=l68 sig_type=std_logic lab=vss}
T {lower plate to vss while off} 2210 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MHinn L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 sig_type=std_logic lab=lower_inn}
C {lab_pin.sym} 20 690 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l71 sig_type=std_logic lab=hold_inn}
C {lab_pin.sym} 20 660 0 1 {name=l72 sig_type=std_logic lab=vss}
T {holds the lower plate at vss until the gate is up} 110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=MIinn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 690 0 1 {name=l74 sig_type=std_logic lab=hold_inn}
C {lab_pin.sym} 400 660 0 0 {name=l75 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 440 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {releases the hold at turn-off, no static current} 530 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MJinn L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l77 sig_type=std_logic lab=hold_inn}
C {lab_pin.sym} 860 690 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 660 0 0 {name=l79 sig_type=std_logic lab=cas_inn}
C {lab_pin.sym} 860 660 0 1 {name=l80 sig_type=std_logic lab=vss}
T {senses the gate through the cascode} 950 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MPinn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 690 0 1 {name=l82 sig_type=std_logic lab=boost_inn}
C {lab_pin.sym} 1240 660 0 0 {name=l83 sig_type=std_logic lab=gate_inn}
C {lab_pin.sym} 1280 660 0 1 {name=l84 sig_type=std_logic lab=boost_inn}
T {charges upper plate, n-well on the boosted plate} 1370 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MTinn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l85 sig_type=std_logic lab=boost_inn}
C {lab_pin.sym} 1700 690 0 1 {name=l86 sig_type=std_logic lab=gate_inn}
C {lab_pin.sym} 1660 660 0 0 {name=l87 sig_type=std_logic lab=ctl_inn}
C {lab_pin.sym} 1700 660 0 1 {name=l88 sig_type=std_logic lab=boost_inn}
T {upper plate to gate, n-well on the boosted plate} 1790 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=MYinn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 690 0 1 {name=l90 sig_type=std_logic lab=ctl_inn}
C {lab_pin.sym} 2080 660 0 0 {name=l91 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2120 660 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {holds MT off while off} 2210 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNinn L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l93 sig_type=std_logic lab=ctl_inn}
C {lab_pin.sym} 20 910 0 1 {name=l94 sig_type=std_logic lab=lower_inn}
C {lab_pin.sym} -20 880 0 0 {name=l95 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 880 0 1 {name=l96 sig_type=std_logic lab=vss}
T {starts MT at turn-on, long against leakage} 110 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MKinn L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l97 sig_type=std_logic lab=ctl_inn}
C {lab_pin.sym} 440 910 0 1 {name=l98 sig_type=std_logic lab=lower_inn}
C {lab_pin.sym} 400 880 0 0 {name=l99 sig_type=std_logic lab=gate_inn}
C {lab_pin.sym} 440 880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {keeps MT gate on the lower plate, long against leakage} 530 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MDinn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l101 sig_type=std_logic lab=gate_inn}
C {lab_pin.sym} 860 910 0 1 {name=l102 sig_type=std_logic lab=cas_inn}
C {lab_pin.sym} 820 880 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cascode, gate at vdd so MX never sees the boosted gate} 950 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MXinn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l105 sig_type=std_logic lab=cas_inn}
C {lab_pin.sym} 1280 910 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 880 0 0 {name=l107 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1280 880 0 1 {name=l108 sig_type=std_logic lab=vss}
T {discharges the gate while off} 1370 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MSfap L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l109 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1700 910 0 1 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 880 0 0 {name=l111 sig_type=std_logic lab=gate_fap}
C {lab_pin.sym} 1700 880 0 1 {name=l112 sig_type=std_logic lab=vss}
T {flip-around switch, 500 ohm at ss_cold} 1790 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 880 0 0 {name=CBfap model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 850 0 1 {name=l113 sig_type=std_logic lab=boost_fap}
C {lab_pin.sym} 2100 910 0 1 {name=l114 sig_type=std_logic lab=lower_fap}
T {bootstrap MIM, linear and above the devices; its own parasitics stay small} 2210 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MBfap L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l115 sig_type=std_logic lab=lower_fap}
C {lab_pin.sym} 20 1130 0 1 {name=l116 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1100 0 0 {name=l117 sig_type=std_logic lab=gate_fap}
C {lab_pin.sym} 20 1100 0 1 {name=l118 sig_type=std_logic lab=vss}
T {lower plate to outp while on, gate boosted} 110 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MCfap L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l119 sig_type=std_logic lab=lower_fap}
C {lab_pin.sym} 440 1130 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1100 0 0 {name=l121 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 440 1100 0 1 {name=l122 sig_type=std_logic lab=vss}
T {lower plate to vss while off} 530 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MHfap L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l123 sig_type=std_logic lab=lower_fap}
C {lab_pin.sym} 860 1130 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l125 sig_type=std_logic lab=hold_fap}
C {lab_pin.sym} 860 1100 0 1 {name=l126 sig_type=std_logic lab=vss}
T {holds the lower plate at vss until the gate is up} 950 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MIfap L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1130 0 1 {name=l128 sig_type=std_logic lab=hold_fap}
C {lab_pin.sym} 1240 1100 0 0 {name=l129 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1280 1100 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {releases the hold at turn-off, no static current} 1370 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MJfap L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l131 sig_type=std_logic lab=hold_fap}
C {lab_pin.sym} 1700 1130 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1100 0 0 {name=l133 sig_type=std_logic lab=cas_fap}
C {lab_pin.sym} 1700 1100 0 1 {name=l134 sig_type=std_logic lab=vss}
T {senses the gate through the cascode} 1790 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MPfap L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1130 0 1 {name=l136 sig_type=std_logic lab=boost_fap}
C {lab_pin.sym} 2080 1100 0 0 {name=l137 sig_type=std_logic lab=gate_fap}
C {lab_pin.sym} 2120 1100 0 1 {name=l138 sig_type=std_logic lab=boost_fap}
T {charges upper plate, n-well on the boosted plate} 2210 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MTfap L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l139 sig_type=std_logic lab=boost_fap}
C {lab_pin.sym} 20 1350 0 1 {name=l140 sig_type=std_logic lab=gate_fap}
C {lab_pin.sym} -20 1320 0 0 {name=l141 sig_type=std_logic lab=ctl_fap}
C {lab_pin.sym} 20 1320 0 1 {name=l142 sig_type=std_logic lab=boost_fap}
T {upper plate to gate, n-well on the boosted plate} 110 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1320 0 0 {name=MYfap L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1350 0 1 {name=l144 sig_type=std_logic lab=ctl_fap}
C {lab_pin.sym} 400 1320 0 0 {name=l145 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 440 1320 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {holds MT off while off} 530 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MNfap L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l147 sig_type=std_logic lab=ctl_fap}
C {lab_pin.sym} 860 1350 0 1 {name=l148 sig_type=std_logic lab=lower_fap}
C {lab_pin.sym} 820 1320 0 0 {name=l149 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 860 1320 0 1 {name=l150 sig_type=std_logic lab=vss}
T {starts MT at turn-on, long against leakage} 950 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MKfap L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l151 sig_type=std_logic lab=ctl_fap}
C {lab_pin.sym} 1280 1350 0 1 {name=l152 sig_type=std_logic lab=lower_fap}
C {lab_pin.sym} 1240 1320 0 0 {name=l153 sig_type=std_logic lab=gate_fap}
C {lab_pin.sym} 1280 1320 0 1 {name=l154 sig_type=std_logic lab=vss}
T {keeps MT gate on the lower plate, long against leakage} 1370 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=MDfap L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l155 sig_type=std_logic lab=gate_fap}
C {lab_pin.sym} 1700 1350 0 1 {name=l156 sig_type=std_logic lab=cas_fap}
C {lab_pin.sym} 1660 1320 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1320 0 1 {name=l158 sig_type=std_logic lab=vss}
T {cascode, gate at vdd so MX never sees the boosted gate} 1790 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1320 0 0 {name=MXfap L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 1 {name=l159 sig_type=std_logic lab=cas_fap}
C {lab_pin.sym} 2120 1350 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1320 0 0 {name=l161 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 2120 1320 0 1 {name=l162 sig_type=std_logic lab=vss}
T {discharges the gate while off} 2210 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MSfan L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l163 sig_type=std_logic lab=topn}
C {lab_pin.sym} 20 1570 0 1 {name=l164 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1540 0 0 {name=l165 sig_type=std_logic lab=gate_fan}
C {lab_pin.sym} 20 1540 0 1 {name=l166 sig_type=std_logic lab=vss}
T {flip-around switch, 500 ohm at ss_cold} 110 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1540 0 0 {name=CBfan model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=l167 sig_type=std_logic lab=boost_fan}
C {lab_pin.sym} 420 1570 0 1 {name=l168 sig_type=std_logic lab=lower_fan}
T {bootstrap MIM, linear and above the devices; its own parasitics stay small} 530 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MBfan L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1510 0 1 {name=l169 sig_type=std_logic lab=lower_fan}
C {lab_pin.sym} 860 1570 0 1 {name=l170 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 1540 0 0 {name=l171 sig_type=std_logic lab=gate_fan}
C {lab_pin.sym} 860 1540 0 1 {name=l172 sig_type=std_logic lab=vss}
T {lower plate to outn while on, gate boosted} 950 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1540 0 0 {name=MCfan L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l173 sig_type=std_logic lab=lower_fan}
C {lab_pin.sym} 1280 1570 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1540 0 0 {name=l175 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1280 1540 0 1 {name=l176 sig_type=std_logic lab=vss}
T {lower plate to vss while off} 1370 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=MHfan L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1510 0 1 {name=l177 sig_type=std_logic lab=lower_fan}
C {lab_pin.sym} 1700 1570 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1540 0 0 {name=l179 sig_type=std_logic lab=hold_fan}
C {lab_pin.sym} 1700 1540 0 1 {name=l180 sig_type=std_logic lab=vss}
T {holds the lower plate at vss until the gate is up} 1790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1540 0 0 {name=MIfan L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1570 0 1 {name=l182 sig_type=std_logic lab=hold_fan}
C {lab_pin.sym} 2080 1540 0 0 {name=l183 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2120 1540 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {releases the hold at turn-off, no static current} 2210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MJfan L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l185 sig_type=std_logic lab=hold_fan}
C {lab_pin.sym} 20 1790 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1760 0 0 {name=l187 sig_type=std_logic lab=cas_fan}
C {lab_pin.sym} 20 1760 0 1 {name=l188 sig_type=std_logic lab=vss}
T {senses the gate through the cascode} 110 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 0 {name=MPfan L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1790 0 1 {name=l190 sig_type=std_logic lab=boost_fan}
C {lab_pin.sym} 400 1760 0 0 {name=l191 sig_type=std_logic lab=gate_fan}
C {lab_pin.sym} 440 1760 0 1 {name=l192 sig_type=std_logic lab=boost_fan}
T {charges upper plate, n-well on the boosted plate} 530 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1760 0 0 {name=MTfan L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l193 sig_type=std_logic lab=boost_fan}
C {lab_pin.sym} 860 1790 0 1 {name=l194 sig_type=std_logic lab=gate_fan}
C {lab_pin.sym} 820 1760 0 0 {name=l195 sig_type=std_logic lab=ctl_fan}
C {lab_pin.sym} 860 1760 0 1 {name=l196 sig_type=std_logic lab=boost_fan}
T {upper plate to gate, n-well on the boosted plate} 950 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1760 0 0 {name=MYfan L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1790 0 1 {name=l198 sig_type=std_logic lab=ctl_fan}
C {lab_pin.sym} 1240 1760 0 0 {name=l199 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1280 1760 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {holds MT off while off} 1370 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1760 0 0 {name=MNfan L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l201 sig_type=std_logic lab=ctl_fan}
C {lab_pin.sym} 1700 1790 0 1 {name=l202 sig_type=std_logic lab=lower_fan}
C {lab_pin.sym} 1660 1760 0 0 {name=l203 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1700 1760 0 1 {name=l204 sig_type=std_logic lab=vss}
T {starts MT at turn-on, long against leakage} 1790 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1760 0 0 {name=MKfan L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l205 sig_type=std_logic lab=ctl_fan}
C {lab_pin.sym} 2120 1790 0 1 {name=l206 sig_type=std_logic lab=lower_fan}
C {lab_pin.sym} 2080 1760 0 0 {name=l207 sig_type=std_logic lab=gate_fan}
C {lab_pin.sym} 2120 1760 0 1 {name=l208 sig_type=std_logic lab=vss}
T {keeps MT gate on the lower plate, long against leakage} 2210 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MDfan L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l209 sig_type=std_logic lab=gate_fan}
C {lab_pin.sym} 20 2010 0 1 {name=l210 sig_type=std_logic lab=cas_fan}
C {lab_pin.sym} -20 1980 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1980 0 1 {name=l212 sig_type=std_logic lab=vss}
T {cascode, gate at vdd so MX never sees the boosted gate} 110 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1980 0 0 {name=MXfan L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l213 sig_type=std_logic lab=cas_fan}
C {lab_pin.sym} 440 2010 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1980 0 0 {name=l215 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 440 1980 0 1 {name=l216 sig_type=std_logic lab=vss}
T {discharges the gate while off} 530 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1980 0 0 {name=MBSP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l217 sig_type=std_logic lab=sump}
C {lab_pin.sym} 860 2010 0 1 {name=l218 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 820 1980 0 0 {name=l219 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 860 1980 0 1 {name=l220 sig_type=std_logic lab=vss}
T {bottom-plate switch, full drive at vcmi} 950 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1980 0 0 {name=MBSN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 1 {name=l221 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1280 2010 0 1 {name=l222 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1240 1980 0 0 {name=l223 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1280 1980 0 1 {name=l224 sig_type=std_logic lab=vss}
T {bottom-plate switch, full drive at vcmi} 1370 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1980 0 0 {name=CP1 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1950 0 1 {name=l225 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 2010 0 1 {name=l226 sig_type=std_logic lab=topp}
T {62.5 fF unit, (W+0.15)^2 x 2 fF/um2, 16 make 1.00 pF} 1790 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1980 0 0 {name=CP2 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1950 0 1 {name=l227 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2100 2010 0 1 {name=l228 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CP3 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l229 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 2230 0 1 {name=l230 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2200 0 0 {name=CP4 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l231 sig_type=std_logic lab=sump}
C {lab_pin.sym} 420 2230 0 1 {name=l232 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2200 0 0 {name=CP5 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2170 0 1 {name=l233 sig_type=std_logic lab=sump}
C {lab_pin.sym} 840 2230 0 1 {name=l234 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2200 0 0 {name=CP6 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 1 {name=l235 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1260 2230 0 1 {name=l236 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2200 0 0 {name=CP7 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2170 0 1 {name=l237 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 2230 0 1 {name=l238 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2200 0 0 {name=CP8 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 1 {name=l239 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2100 2230 0 1 {name=l240 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2420 0 0 {name=CP9 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2390 0 1 {name=l241 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 2450 0 1 {name=l242 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2420 0 0 {name=CP10 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2390 0 1 {name=l243 sig_type=std_logic lab=sump}
C {lab_pin.sym} 420 2450 0 1 {name=l244 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2420 0 0 {name=CP11 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2390 0 1 {name=l245 sig_type=std_logic lab=sump}
C {lab_pin.sym} 840 2450 0 1 {name=l246 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2420 0 0 {name=CP12 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2390 0 1 {name=l247 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1260 2450 0 1 {name=l248 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2420 0 0 {name=CP13 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2390 0 1 {name=l249 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 2450 0 1 {name=l250 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2420 0 0 {name=CP14 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2390 0 1 {name=l251 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2100 2450 0 1 {name=l252 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2640 0 0 {name=CP15 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2610 0 1 {name=l253 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 2670 0 1 {name=l254 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2640 0 0 {name=CP16 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2610 0 1 {name=l255 sig_type=std_logic lab=sump}
C {lab_pin.sym} 420 2670 0 1 {name=l256 sig_type=std_logic lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2640 0 0 {name=CN1 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2610 0 1 {name=l257 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 840 2670 0 1 {name=l258 sig_type=std_logic lab=topn}
T {62.5 fF unit, (W+0.15)^2 x 2 fF/um2, 16 make 1.00 pF} 950 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2640 0 0 {name=CN2 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2610 0 1 {name=l259 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1260 2670 0 1 {name=l260 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2640 0 0 {name=CN3 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2610 0 1 {name=l261 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1680 2670 0 1 {name=l262 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2640 0 0 {name=CN4 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2610 0 1 {name=l263 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2100 2670 0 1 {name=l264 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=CN5 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l265 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 2890 0 1 {name=l266 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2860 0 0 {name=CN6 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l267 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 420 2890 0 1 {name=l268 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2860 0 0 {name=CN7 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2830 0 1 {name=l269 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 840 2890 0 1 {name=l270 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2860 0 0 {name=CN8 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l271 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1260 2890 0 1 {name=l272 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2860 0 0 {name=CN9 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 1 {name=l273 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1680 2890 0 1 {name=l274 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2860 0 0 {name=CN10 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2830 0 1 {name=l275 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2100 2890 0 1 {name=l276 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3080 0 0 {name=CN11 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3050 0 1 {name=l277 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 3110 0 1 {name=l278 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3080 0 0 {name=CN12 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3050 0 1 {name=l279 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 420 3110 0 1 {name=l280 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3080 0 0 {name=CN13 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 3050 0 1 {name=l281 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 840 3110 0 1 {name=l282 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3080 0 0 {name=CN14 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 3050 0 1 {name=l283 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1260 3110 0 1 {name=l284 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3080 0 0 {name=CN15 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 3050 0 1 {name=l285 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1680 3110 0 1 {name=l286 sig_type=std_logic lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3080 0 0 {name=CN16 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3050 0 1 {name=l287 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2100 3110 0 1 {name=l288 sig_type=std_logic lab=topn}
