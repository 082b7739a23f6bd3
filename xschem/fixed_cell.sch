v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=ab}
C {opin.sym} -300 -240 0 0 {name=p3 lab=y}
C {opin.sym} -300 -210 0 0 {name=p4 lab=yb}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=ab}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=y}
C {lab_pin.sym} 20 -130 0 0 {name=l10 lab=vdd}
T {pull-up twice the pull-down for equal edges} 30 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=vss}
T {sets the fast-line stage delay; twice the first size, for the drawn tile's wires} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l15 lab=a}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l17 lab=yb}
C {lab_pin.sym} 320 -130 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=yb}
C {lab_pin.sym} 320 30 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l23 lab=yb}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l25 lab=y}
C {lab_pin.sym} 620 -130 0 0 {name=l26 lab=vdd}
T {keepers a quarter of the drivers} 630 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=yb}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=vss}
T {so the pair switches together} 630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l31 lab=y}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l33 lab=yb}
C {lab_pin.sym} 920 -130 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=y}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 920 30 0 0 {name=l38 lab=vss}
