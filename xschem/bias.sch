v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min length, fast edge} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=p1 lab=y}
C {lab_pin.sym} 20 -30 0 1 {name=p2 lab=y}
C {lab_pin.sym} -20 60 0 0 {name=p3 lab=a}
C {lab_pin.sym} -20 -60 0 0 {name=p4 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=p8 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p10 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p11 lab=a}
C {opin.sym} -200 -140 0 0 {name=p12 lab=y}
