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
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=20.26 L=1 nf=1 mult=1 ad=5.8754 as=5.8754 pd=41.1 ps=41.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vctrlp}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=sp1}
C {lab_pin.sym} 20 -230 0 0 {name=l4 lab=vdd}
T {fed from a 2/1 nfet into a 4.6/1 diode pfet; twice the starving nfet} 30 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=ab}
C {lab_pin.sym} 20 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=y}
C {lab_pin.sym} 20 -130 0 0 {name=l8 lab=sp1}
T {2.0: 1.68 leaves the trim span short at ff_1v89_85, 2.52 misses the kickback goal} 30 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=2.52 L=0.3 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=sn1}
T {W 2.52 L 0.3: its gate follows a slow starved edge, so its threshold sets the delay} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=10.13 L=1 nf=1 mult=1 ad=2.9377 as=2.9377 pd=20.84 ps=20.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l15 lab=sn1}
C {lab_pin.sym} 20 130 0 0 {name=l16 lab=vss}
T {10.13, drawn as two 5.065 um fingers: D = 120 ps near the top of the trim span at ss_1v71_m20 with the drawn tile's wires on each line node} 30 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 W=20.26 L=1 nf=1 mult=1 ad=5.8754 as=5.8754 pd=41.1 ps=41.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=vctrlp}
C {lab_pin.sym} 420 -200 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=sp2}
C {lab_pin.sym} 420 -230 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M6 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l21 lab=a}
C {lab_pin.sym} 420 -100 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=yb}
C {lab_pin.sym} 420 -130 0 0 {name=l24 lab=sp2}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 W=2.52 L=0.3 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=a}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=yb}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=sn2}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M8 W=10.13 L=1 nf=1 mult=1 ad=2.9377 as=2.9377 pd=20.84 ps=20.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 420 100 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 70 0 0 {name=l31 lab=sn2}
C {lab_pin.sym} 420 130 0 0 {name=l32 lab=vss}
T {starved keepers tie y to yb, so a skew between the wires dies out within a few stages} 800 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M9 W=3.36 L=1 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l33 lab=vctrlp}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=kp1}
C {lab_pin.sym} 820 -230 0 0 {name=l36 lab=vdd}
T {a sixth of the drive: weaker keepers let the skew ring on behind the wider switches} 830 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 820 -100 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 820 -70 0 0 {name=l39 lab=y}
C {lab_pin.sym} 820 -130 0 0 {name=l40 lab=kp1}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l41 lab=yb}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l43 lab=y}
C {lab_pin.sym} 820 30 0 0 {name=l44 lab=kn1}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M12 W=1.68 L=1 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 820 100 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 820 70 0 0 {name=l47 lab=kn1}
C {lab_pin.sym} 820 130 0 0 {name=l48 lab=vss}
T {one starving device per keeper: a shared one would join y to yb through two keepers} 830 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M13 W=3.36 L=1 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l49 lab=vctrlp}
C {lab_pin.sym} 1220 -200 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l51 lab=kp2}
C {lab_pin.sym} 1220 -230 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l53 lab=y}
C {lab_pin.sym} 1220 -100 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l55 lab=yb}
C {lab_pin.sym} 1220 -130 0 0 {name=l56 lab=kp2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l57 lab=y}
C {lab_pin.sym} 1220 0 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l59 lab=yb}
C {lab_pin.sym} 1220 30 0 0 {name=l60 lab=kn2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M16 W=1.68 L=1 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l61 lab=vctrl}
C {lab_pin.sym} 1220 100 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1220 70 0 0 {name=l63 lab=kn2}
C {lab_pin.sym} 1220 130 0 0 {name=l64 lab=vss}
