v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=y}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=sel}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=sel_b}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {minimum size, the tree carries no static current} 30 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=sel_b}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=y}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {passes the upper taps, where the nfet is nearly off at ss} 230 20 0 0 0.2 0.2 {}
