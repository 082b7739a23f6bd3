v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=clear_n}
C {opin.sym} -400 -480 0 0 {name=p4 lab=q}
C {opin.sym} -400 -450 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mckp W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mckn W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mclp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=clear_n}
C {lab_pin.sym} 620 0 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=clear}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mcln W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=clear_n}
C {lab_pin.sym} 920 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l22 lab=clear}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mdnp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=d}
C {lab_pin.sym} 20 200 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=db}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Mdcp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=clear_n}
C {lab_pin.sym} 320 200 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l30 lab=db}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mdnn W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=d}
C {lab_pin.sym} 620 200 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l34 lab=db}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=dx}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mdcn W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l36 lab=clear_n}
C {lab_pin.sym} 920 200 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 920 170 0 0 {name=l38 lab=dx}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mdtp W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=db}
C {lab_pin.sym} 20 400 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l42 lab=dt}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mdtn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l44 lab=db}
C {lab_pin.sym} 320 400 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 320 370 0 0 {name=l46 lab=dt}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mwan W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l48 lab=clkb}
C {lab_pin.sym} 620 400 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 620 370 0 0 {name=l50 lab=m}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=dt}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=Mwap W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 920 400 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l54 lab=m}
C {lab_pin.sym} 920 370 0 0 {name=l55 lab=dt}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mwbn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=clkb}
C {lab_pin.sym} 20 600 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l58 lab=mb}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=Mwbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 320 600 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l62 lab=mb}
C {lab_pin.sym} 320 570 0 0 {name=l63 lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=Mmap W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l64 lab=mb}
C {lab_pin.sym} 620 600 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l66 lab=m}
C {lab_pin.sym} 620 570 0 0 {name=l67 lab=mh}
T {pair sets the resolution time} 630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=Mman W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l68 lab=mb}
C {lab_pin.sym} 920 600 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 920 570 0 0 {name=l70 lab=m}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=mf}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mmbp W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=m}
C {lab_pin.sym} 20 800 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l74 lab=mb}
C {lab_pin.sym} 20 770 0 0 {name=l75 lab=mh}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mmbn W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l76 lab=m}
C {lab_pin.sym} 320 800 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 320 770 0 0 {name=l78 lab=mb}
C {lab_pin.sym} 320 830 0 0 {name=l79 lab=mf}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mmft W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l80 lab=clk}
C {lab_pin.sym} 620 800 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 620 770 0 0 {name=l82 lab=mf}
C {lab_pin.sym} 620 830 0 0 {name=l83 lab=vss}
T {wide foot and head keep the common node quiet} 630 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=Mmhd W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l84 lab=clkb}
C {lab_pin.sym} 920 800 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 920 830 0 0 {name=l86 lab=mh}
C {lab_pin.sym} 920 770 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mmcl W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l88 lab=clear}
C {lab_pin.sym} 20 1000 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 970 0 0 {name=l90 lab=m}
C {lab_pin.sym} 20 1030 0 0 {name=l91 lab=vss}
T {clear overpowers the pair pull-up} 30 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mmdm W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 320 970 0 0 {name=l94 lab=mb}
C {lab_pin.sym} 320 1030 0 0 {name=l95 lab=vss}
T {dummy balances the clear device} 330 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mpd1p W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l96 lab=clkb}
C {lab_pin.sym} 620 1000 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l98 lab=pd1}
C {lab_pin.sym} 620 970 0 0 {name=l99 lab=vdd}
T {long devices set the pulse width} 630 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Mpd1n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l100 lab=clkb}
C {lab_pin.sym} 920 1000 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 920 970 0 0 {name=l102 lab=pd1}
C {lab_pin.sym} 920 1030 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mpd2p W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l104 lab=pd1}
C {lab_pin.sym} 20 1200 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l106 lab=pd2}
C {lab_pin.sym} 20 1170 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mpd2n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l108 lab=pd1}
C {lab_pin.sym} 320 1200 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 320 1170 0 0 {name=l110 lab=pd2}
C {lab_pin.sym} 320 1230 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Mbnap W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l112 lab=clk}
C {lab_pin.sym} 620 1200 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l114 lab=boost_n}
C {lab_pin.sym} 620 1170 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=Mbnbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l116 lab=pd2}
C {lab_pin.sym} 920 1200 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 920 1230 0 0 {name=l118 lab=boost_n}
C {lab_pin.sym} 920 1170 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Mbnan W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l120 lab=clk}
C {lab_pin.sym} 20 1400 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 20 1370 0 0 {name=l122 lab=boost_n}
C {lab_pin.sym} 20 1430 0 0 {name=l123 lab=bnx}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=Mbnbn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1400 0 0 {name=l124 lab=pd2}
C {lab_pin.sym} 320 1400 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 320 1370 0 0 {name=l126 lab=bnx}
C {lab_pin.sym} 320 1430 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=Mbsw W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l128 lab=boost_n}
C {lab_pin.sym} 620 1400 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=l130 lab=bh}
C {lab_pin.sym} 620 1370 0 0 {name=l131 lab=vdd}
T {on only while the pair decides} 630 1380 0 0 0.2 0.2 {}
T {gates on boost_n: on vss they tied m to mb through bh and drew 43 uA in every state} 930 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=Mbsa W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l132 lab=boost_n}
C {lab_pin.sym} 920 1400 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 920 1430 0 0 {name=l134 lab=m}
C {lab_pin.sym} 920 1370 0 0 {name=l135 lab=bh}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mbsb W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l136 lab=boost_n}
C {lab_pin.sym} 20 1600 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l138 lab=mb}
C {lab_pin.sym} 20 1570 0 0 {name=l139 lab=bh}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=Mbfap W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1600 0 0 {name=l140 lab=mb}
C {lab_pin.sym} 320 1600 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 320 1630 0 0 {name=l142 lab=sa}
C {lab_pin.sym} 320 1570 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=Mbfan W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l144 lab=mb}
C {lab_pin.sym} 620 1600 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 620 1570 0 0 {name=l146 lab=sa}
C {lab_pin.sym} 620 1630 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=Mbfbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1600 0 0 {name=l148 lab=m}
C {lab_pin.sym} 920 1600 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 920 1630 0 0 {name=l150 lab=sb}
C {lab_pin.sym} 920 1570 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mbfbn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l152 lab=m}
C {lab_pin.sym} 20 1800 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 20 1770 0 0 {name=l154 lab=sb}
C {lab_pin.sym} 20 1830 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=Mxan W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1800 0 0 {name=l156 lab=clk}
C {lab_pin.sym} 320 1800 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 320 1770 0 0 {name=l158 lab=s}
C {lab_pin.sym} 320 1830 0 0 {name=l159 lab=sa}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=Mxap W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l160 lab=clkb}
C {lab_pin.sym} 620 1800 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 620 1830 0 0 {name=l162 lab=s}
C {lab_pin.sym} 620 1770 0 0 {name=l163 lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=Mxbn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l164 lab=clk}
C {lab_pin.sym} 920 1800 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 920 1770 0 0 {name=l166 lab=sbar}
C {lab_pin.sym} 920 1830 0 0 {name=l167 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=Mxbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l168 lab=clkb}
C {lab_pin.sym} 20 2000 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l170 lab=sbar}
C {lab_pin.sym} 20 1970 0 0 {name=l171 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=Msap W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2000 0 0 {name=l172 lab=sbar}
C {lab_pin.sym} 320 2000 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 320 2030 0 0 {name=l174 lab=s}
C {lab_pin.sym} 320 1970 0 0 {name=l175 lab=sh}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=Msan W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l176 lab=sbar}
C {lab_pin.sym} 620 2000 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 620 1970 0 0 {name=l178 lab=s}
C {lab_pin.sym} 620 2030 0 0 {name=l179 lab=sf}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=Msbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l180 lab=s}
C {lab_pin.sym} 920 2000 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 920 2030 0 0 {name=l182 lab=sbar}
C {lab_pin.sym} 920 1970 0 0 {name=l183 lab=sh}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Msbn W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l184 lab=s}
C {lab_pin.sym} 20 2200 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 20 2170 0 0 {name=l186 lab=sbar}
C {lab_pin.sym} 20 2230 0 0 {name=l187 lab=sf}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=Msft W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l188 lab=clkb}
C {lab_pin.sym} 320 2200 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 320 2170 0 0 {name=l190 lab=sf}
C {lab_pin.sym} 320 2230 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=Mshd W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2200 0 0 {name=l192 lab=clk}
C {lab_pin.sym} 620 2200 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 620 2230 0 0 {name=l194 lab=sh}
C {lab_pin.sym} 620 2170 0 0 {name=l195 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=Mscl W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2200 0 0 {name=l196 lab=clear}
C {lab_pin.sym} 920 2200 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 920 2170 0 0 {name=l198 lab=s}
C {lab_pin.sym} 920 2230 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mqp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l200 lab=sbar}
C {lab_pin.sym} 20 2400 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l202 lab=q}
C {lab_pin.sym} 20 2370 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=Mqn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2400 0 0 {name=l204 lab=sbar}
C {lab_pin.sym} 320 2400 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 320 2370 0 0 {name=l206 lab=q}
C {lab_pin.sym} 320 2430 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=Mqbp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2400 0 0 {name=l208 lab=s}
C {lab_pin.sym} 620 2400 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 620 2430 0 0 {name=l210 lab=qb}
C {lab_pin.sym} 620 2370 0 0 {name=l211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=Mqbn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2400 0 0 {name=l212 lab=s}
C {lab_pin.sym} 920 2400 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 920 2370 0 0 {name=l214 lab=qb}
C {lab_pin.sym} 920 2430 0 0 {name=l215 lab=vss}
