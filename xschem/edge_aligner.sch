v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=in}
C {opin.sym} -400 -540 0 0 {name=p2 lab=y}
C {opin.sym} -400 -510 0 0 {name=p3 lab=yb}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mi1p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=na}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mi1n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=na}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mo1p W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=y}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
T {drives three launch cells} 630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mo1n W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=na}
C {lab_pin.sym} 920 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l20 lab=y}
C {lab_pin.sym} 920 30 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mtgn W=1.12 L=0.15 nf=1 mult=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=in}
T {pass gate matches the first inverter delay} 30 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Mtgp W=1.12 L=0.15 nf=1 mult=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mo2p W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 620 200 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l32 lab=yb}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mo2n W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 920 200 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 170 0 0 {name=l36 lab=yb}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=vss}
T {keepers pull the two crossings together} 30 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mk1p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=y}
C {lab_pin.sym} 20 400 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l40 lab=yb}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mk1n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=y}
C {lab_pin.sym} 320 400 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 370 0 0 {name=l44 lab=yb}
C {lab_pin.sym} 320 430 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mk2p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=yb}
C {lab_pin.sym} 620 400 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l48 lab=y}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mk2n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=yb}
C {lab_pin.sym} 920 400 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 370 0 0 {name=l52 lab=y}
C {lab_pin.sym} 920 430 0 0 {name=l53 lab=vss}
