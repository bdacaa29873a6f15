v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/draft/sch.tcl from xschem/draft/bias.txt. Edit the list, not this file.} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=range}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=enable}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=ibias_p1}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=ibias_p2}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=ibias_n1}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=ibias_n2}
C {opin.sym} -600 -220 0 0 {name=p10 lab=vcmi}
T {iref is sunk into MN0 in every state} -400 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0a L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit 1 u / 2 u, 2.5 uA a unit, long for matching} 110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN0b L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {four units take the 10 uA reference} 530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN0c L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN0d L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {enable inverter} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MND L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CPD model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} 0 250 0 1 {name=l26 sig_type=std_logic lab=vss}
T {load, so the fast enable edge cannot kick pd past the rails through the inverter's own gate-drain capacitance} 110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MPR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 250 0 1 {name=l28 sig_type=std_logic lab=range_n}
C {lab_pin.sym} 400 220 0 0 {name=l29 sig_type=std_logic lab=range}
C {lab_pin.sym} 440 220 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {range inverter} 530 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNR L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l31 sig_type=std_logic lab=range_n}
C {lab_pin.sym} 860 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 220 0 0 {name=l33 sig_type=std_logic lab=range}
C {lab_pin.sym} 860 220 0 1 {name=l34 sig_type=std_logic lab=vss}
T {gate lines: vn always in run, vn_full only on the full range} -400 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 220 0 0 {name=MNSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l35 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1280 250 0 1 {name=l36 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1240 220 0 0 {name=l37 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1280 220 0 1 {name=l38 sig_type=std_logic lab=vss}
T {low-Vt pass, gate line near 0.65 V at ss_cold} 1370 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNK L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l39 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1700 250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 220 0 0 {name=l41 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1700 220 0 1 {name=l42 sig_type=std_logic lab=vss}
T {clamp off in power-down} 1790 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 220 0 0 {name=MNSWF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l43 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 2120 250 0 1 {name=l44 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2080 220 0 0 {name=l45 sig_type=std_logic lab=range_n}
C {lab_pin.sym} 2120 220 0 1 {name=l46 sig_type=std_logic lab=vss}
T {full-range units follow vn} 2210 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNKF L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 20 470 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l49 sig_type=std_logic lab=range}
C {lab_pin.sym} 20 440 0 1 {name=l50 sig_type=std_logic lab=vss}
T {low range parks the extra units} 110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MNKF2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l51 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 440 470 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 440 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 440 0 1 {name=l54 sig_type=std_logic lab=vss}
T {PMOS reference, 5 uA into two units} -400 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MN1a L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l55 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 470 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 440 0 0 {name=l57 sig_type=std_logic lab=vn}
C {lab_pin.sym} 860 440 0 1 {name=l58 sig_type=std_logic lab=vss}
T {two units, 5 uA; no cascode, since vnc comes from this branch} 950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MN1b L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l59 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1280 470 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 440 0 0 {name=l61 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1280 440 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 440 0 0 {name=MP0a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 470 0 1 {name=l64 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1660 440 0 0 {name=l65 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1700 440 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {low-Vt unit 4 u / 2 u, 2.5 uA a unit, since a plain PMOS leaves no room for a cascode at 1.62 V} 1790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 440 0 0 {name=MP0b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 470 0 1 {name=l68 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2080 440 0 0 {name=l69 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2120 440 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPK L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l72 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 660 0 0 {name=l73 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 660 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {clamp to vdd in power-down} 110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 660 0 0 {name=MPSWF L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l75 sig_type=std_logic lab=vp}
C {lab_pin.sym} 440 690 0 1 {name=l76 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 400 660 0 0 {name=l77 sig_type=std_logic lab=range}
C {lab_pin.sym} 440 660 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {full-range PMOS units follow vp} 530 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=MPKF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 690 0 1 {name=l80 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 820 660 0 0 {name=l81 sig_type=std_logic lab=range_n}
C {lab_pin.sym} 860 660 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {low range parks the extra units} 950 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MPKF2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 690 0 1 {name=l84 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 1240 660 0 0 {name=l85 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1280 660 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {cascode gate lines from quarter-strength diodes} -400 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 660 0 0 {name=MPB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 690 0 1 {name=l88 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1660 660 0 0 {name=l89 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1700 660 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {one unit, 2.5 uA} 1790 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MNB L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l91 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2120 690 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 660 0 0 {name=l93 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2120 660 0 1 {name=l94 sig_type=std_logic lab=vss}
T {W/L a quarter of a unit, vnc about one vov above vn} 2210 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNKC L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l95 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 910 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l97 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 880 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MN2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l99 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 440 910 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 880 0 0 {name=l101 sig_type=std_logic lab=vn}
C {lab_pin.sym} 440 880 0 1 {name=l102 sig_type=std_logic lab=vss}
T {one unit, 2.5 uA} 530 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 880 0 0 {name=MPBD L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 910 0 1 {name=l104 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 820 880 0 0 {name=l105 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 860 880 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {W/L a quarter of a unit} 950 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MPKC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 910 0 1 {name=l108 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1240 880 0 0 {name=l109 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1280 880 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {sinks into the OTA PMOS diodes, 10 uA full or 2.5 uA low} -400 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MS1a L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l111 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1700 910 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 880 0 0 {name=l113 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1700 880 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MS1b L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l115 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2120 910 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 880 0 0 {name=l117 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 2120 880 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MS1c L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l119 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1130 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l121 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 20 1100 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MS1d L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l123 sig_type=std_logic lab=s1}
C {lab_pin.sym} 440 1130 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1100 0 0 {name=l125 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 440 1100 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MSC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l127 sig_type=std_logic lab=ibias_p1}
C {lab_pin.sym} 860 1130 0 1 {name=l128 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 1100 0 0 {name=l129 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 860 1100 0 1 {name=l130 sig_type=std_logic lab=vss}
T {cascode, 0.3 V left across the units} 950 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1100 0 0 {name=CS1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l131 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 1130 0 1 {name=l132 sig_type=std_logic lab=vss}
T {150 fF, about ten times the cascode gate coupling, so vnc falling at power-down cannot pull s1 0.3 V below vss} 1370 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MS2a L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l133 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1700 1130 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1100 0 0 {name=l135 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1700 1100 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MS2b L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l137 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2120 1130 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1100 0 0 {name=l139 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 2120 1100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MS2c L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l141 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1350 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l143 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 20 1320 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=MS2d L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l145 sig_type=std_logic lab=s2}
C {lab_pin.sym} 440 1350 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1320 0 0 {name=l147 sig_type=std_logic lab=vn_full}
C {lab_pin.sym} 440 1320 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MSC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l149 sig_type=std_logic lab=ibias_p2}
C {lab_pin.sym} 860 1350 0 1 {name=l150 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 1320 0 0 {name=l151 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 860 1320 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1320 0 0 {name=CS2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 1 {name=l153 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 1350 0 1 {name=l154 sig_type=std_logic lab=vss}
T {as CS1} 1370 1360 0 0 0.2 0.2 {}
T {sources into the OTA NMOS diodes} -400 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1320 0 0 {name=MQ1a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1350 0 1 {name=l156 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 1320 0 0 {name=l157 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1700 1320 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1320 0 0 {name=MQ1b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1350 0 1 {name=l160 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2080 1320 0 0 {name=l161 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 2120 1320 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=MQ1c L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1570 0 1 {name=l164 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 1540 0 0 {name=l165 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 20 1540 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1540 0 0 {name=MQ1d L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1510 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1570 0 1 {name=l168 sig_type=std_logic lab=q1}
C {lab_pin.sym} 400 1540 0 0 {name=l169 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 440 1540 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1540 0 0 {name=MQ1e L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1510 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1570 0 1 {name=l172 sig_type=std_logic lab=q1}
C {lab_pin.sym} 820 1540 0 0 {name=l173 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 1540 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {second four units, 20 uA into two OTA diodes so the heavy sink line comes up no later than the top sources} 950 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1540 0 0 {name=MQ1f L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1570 0 1 {name=l176 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1240 1540 0 0 {name=l177 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 1280 1540 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1540 0 0 {name=MQ1g L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1510 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1570 0 1 {name=l180 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 1540 0 0 {name=l181 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 1700 1540 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1540 0 0 {name=MQ1h L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1570 0 1 {name=l184 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2080 1540 0 0 {name=l185 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 2120 1540 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MQC1 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l187 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 1790 0 1 {name=l188 sig_type=std_logic lab=ibias_n1}
C {lab_pin.sym} -20 1760 0 0 {name=l189 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 1760 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {cascode} 110 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1760 0 0 {name=MQ2a L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1730 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1790 0 1 {name=l192 sig_type=std_logic lab=q2}
C {lab_pin.sym} 400 1760 0 0 {name=l193 sig_type=std_logic lab=vp}
C {lab_pin.sym} 440 1760 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1760 0 0 {name=MQ2b L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1790 0 1 {name=l196 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 1760 0 0 {name=l197 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 860 1760 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1760 0 0 {name=MQ2c L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1790 0 1 {name=l200 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1240 1760 0 0 {name=l201 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 1280 1760 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1760 0 0 {name=MQ2d L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1790 0 1 {name=l204 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1660 1760 0 0 {name=l205 sig_type=std_logic lab=vp_full}
C {lab_pin.sym} 1700 1760 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1760 0 0 {name=MQC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l207 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2120 1790 0 1 {name=l208 sig_type=std_logic lab=ibias_n2}
C {lab_pin.sym} 2080 1760 0 0 {name=l209 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2120 1760 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {vcmi: 5 uA into a poly resistor, decoupled by MIM} -400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1980 0 0 {name=MVa L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2010 0 1 {name=l212 sig_type=std_logic lab=qv}
C {lab_pin.sym} -20 1980 0 0 {name=l213 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1980 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {two units, 5 uA on both ranges} 110 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1980 0 0 {name=MVb L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2010 0 1 {name=l216 sig_type=std_logic lab=qv}
C {lab_pin.sym} 400 1980 0 0 {name=l217 sig_type=std_logic lab=vp}
C {lab_pin.sym} 440 1980 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1980 0 0 {name=MVC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l219 sig_type=std_logic lab=qv}
C {lab_pin.sym} 860 2010 0 1 {name=l220 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 820 1980 0 0 {name=l221 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 860 1980 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 1980 0 0 {name=RV W=0.35 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1950 0 1 {name=l223 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1260 2010 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1980 0 0 {name=l225 sig_type=std_logic lab=vss}
T {about 350 ohm a square, 70 kohm sets 0.35 V at 5 uA} 1370 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1980 0 0 {name=MVK L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1950 0 1 {name=l226 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1700 2010 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1980 0 0 {name=l228 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1700 1980 0 1 {name=l229 sig_type=std_logic lab=vss}
T {pull vcmi to vss in power-down} 1790 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1980 0 0 {name=CV1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1950 0 1 {name=l230 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2100 2010 0 1 {name=l231 sig_type=std_logic lab=vss}
T {decoupling against the bottom-plate charge} 2210 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CV2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l232 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 0 2230 0 1 {name=l233 sig_type=std_logic lab=vss}
