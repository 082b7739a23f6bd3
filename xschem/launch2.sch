v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=ab}
C {opin.sym} -300 -340 0 0 {name=p3 lab=y}
C {opin.sym} -300 -310 0 0 {name=p4 lab=yb}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=vctrlp}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=11.94 L=1 nf=1 mult=1 ad=3.4626 as=3.4626 pd=24.46 ps=24.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=vctrlp}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=sp1}
C {lab_pin.sym} 20 -230 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=ab}
C {lab_pin.sym} 20 -100 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=y}
C {lab_pin.sym} 20 -130 0 0 {name=l16 lab=sp1}
T {switches twice the starving current} 30 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l20 lab=sn1}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=5.97 L=1 nf=1 mult=1 ad=1.7313 as=1.7313 pd=12.52 ps=12.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 20 100 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l23 lab=sn1}
C {lab_pin.sym} 20 130 0 0 {name=l24 lab=vss}
T {narrower than the line cell, for two thirds of its excess on a lighter load} 30 80 0 0 0.2 0.2 {}
T {no keepers: a full-rail keeper would outrun the starved current} -300 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 W=11.94 L=1 nf=1 mult=1 ad=3.4626 as=3.4626 pd=24.46 ps=24.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=vctrlp}
C {lab_pin.sym} 420 -200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l27 lab=sp2}
C {lab_pin.sym} 420 -230 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M6 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l29 lab=a}
C {lab_pin.sym} 420 -100 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l31 lab=yb}
C {lab_pin.sym} 420 -130 0 0 {name=l32 lab=sp2}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=a}
C {lab_pin.sym} 420 0 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l35 lab=yb}
C {lab_pin.sym} 420 30 0 0 {name=l36 lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M8 W=5.97 L=1 nf=1 mult=1 ad=1.7313 as=1.7313 pd=12.52 ps=12.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 420 100 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 420 70 0 0 {name=l39 lab=sn2}
C {lab_pin.sym} 420 130 0 0 {name=l40 lab=vss}
