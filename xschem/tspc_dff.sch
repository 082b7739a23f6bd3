v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -340 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=d}
C {lab_pin.sym} 20 -200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=n1}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=vdd}
T {input stage, small for a short aperture} 30 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=x}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 320 -100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l20 lab=yn}
C {lab_pin.sym} 320 -130 0 0 {name=l21 lab=vdd}
T {precharge} 330 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l24 lab=yn}
C {lab_pin.sym} 320 30 0 0 {name=l25 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=x}
C {lab_pin.sym} 320 100 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 70 0 0 {name=l28 lab=n2}
C {lab_pin.sym} 320 130 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=yn}
C {lab_pin.sym} 620 -100 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l32 lab=qb}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l36 lab=qb}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=yn}
C {lab_pin.sym} 620 100 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 70 0 0 {name=l40 lab=n3}
C {lab_pin.sym} 620 130 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 920 -100 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l44 lab=q}
C {lab_pin.sym} 920 -130 0 0 {name=l45 lab=vdd}
T {output inverter drives the logic load} 930 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 920 0 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l48 lab=q}
C {lab_pin.sym} 920 30 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=q}
C {lab_pin.sym} 1220 -100 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l52 lab=qb}
C {lab_pin.sym} 1220 -130 0 0 {name=l53 lab=vdd}
T {weak keeper closes a latch on qb} 1230 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1220 0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l56 lab=qb}
C {lab_pin.sym} 1220 30 0 0 {name=l57 lab=vss}
T {so a near-tie regenerates and holds} 1230 -20 0 0 0.2 0.2 {}
