v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -240 0 0 {name=p3 lab=tap0}
C {opin.sym} -400 -210 0 0 {name=p4 lab=tap1}
C {opin.sym} -400 -180 0 0 {name=p5 lab=tap2}
C {opin.sym} -400 -150 0 0 {name=p6 lab=tap3}
C {opin.sym} -400 -120 0 0 {name=p7 lab=tap4}
C {opin.sym} -400 -90 0 0 {name=p8 lab=tap5}
C {opin.sym} -400 -60 0 0 {name=p9 lab=tap6}
C {opin.sym} -400 -30 0 0 {name=p10 lab=tap7}
C {opin.sym} -400 0 0 0 {name=p11 lab=tap8}
C {opin.sym} -400 30 0 0 {name=p12 lab=tap9}
C {opin.sym} -400 60 0 0 {name=p13 lab=tap10}
C {opin.sym} -400 90 0 0 {name=p14 lab=tap11}
C {opin.sym} -400 120 0 0 {name=p15 lab=tap12}
C {opin.sym} -400 150 0 0 {name=p16 lab=tap13}
C {opin.sym} -400 180 0 0 {name=p17 lab=tap14}
C {opin.sym} -400 210 0 0 {name=p18 lab=tap15}
C {opin.sym} -400 240 0 0 {name=p19 lab=tap16}
C {opin.sym} -400 270 0 0 {name=p20 lab=tap17}
C {opin.sym} -400 300 0 0 {name=p21 lab=tap18}
C {opin.sym} -400 330 0 0 {name=p22 lab=tap19}
C {opin.sym} -400 360 0 0 {name=p23 lab=tap20}
C {opin.sym} -400 390 0 0 {name=p24 lab=tap21}
C {opin.sym} -400 420 0 0 {name=p25 lab=tap22}
C {opin.sym} -400 450 0 0 {name=p26 lab=tap23}
C {opin.sym} -400 480 0 0 {name=p27 lab=tap24}
C {opin.sym} -400 510 0 0 {name=p28 lab=tap25}
C {opin.sym} -400 540 0 0 {name=p29 lab=tap26}
C {opin.sym} -400 570 0 0 {name=p30 lab=tap27}
C {opin.sym} -400 600 0 0 {name=p31 lab=tap28}
C {opin.sym} -400 630 0 0 {name=p32 lab=tap29}
C {opin.sym} -400 660 0 0 {name=p33 lab=tap30}
C {opin.sym} -400 690 0 0 {name=p34 lab=tap31}
C {opin.sym} -400 720 0 0 {name=p35 lab=tap32}
C {opin.sym} -400 750 0 0 {name=p36 lab=tap33}
C {opin.sym} -400 780 0 0 {name=p37 lab=tap34}
C {opin.sym} -400 810 0 0 {name=p38 lab=tap35}
C {opin.sym} -400 840 0 0 {name=p39 lab=tap36}
C {opin.sym} -400 870 0 0 {name=p40 lab=tap37}
C {opin.sym} -400 900 0 0 {name=p41 lab=tap38}
C {opin.sym} -400 930 0 0 {name=p42 lab=tap39}
C {opin.sym} -400 960 0 0 {name=p43 lab=tap40}
C {opin.sym} -400 990 0 0 {name=p44 lab=tap41}
C {opin.sym} -400 1020 0 0 {name=p45 lab=tap42}
C {opin.sym} -400 1050 0 0 {name=p46 lab=tap43}
C {opin.sym} -400 1080 0 0 {name=p47 lab=tap44}
C {opin.sym} -400 1110 0 0 {name=p48 lab=tap45}
C {opin.sym} -400 1140 0 0 {name=p49 lab=tap46}
C {opin.sym} -400 1170 0 0 {name=p50 lab=tap47}
C {opin.sym} -400 1200 0 0 {name=p51 lab=tap48}
C {opin.sym} -400 1230 0 0 {name=p52 lab=tap49}
C {opin.sym} -400 1260 0 0 {name=p53 lab=tap50}
C {opin.sym} -400 1290 0 0 {name=p54 lab=tap51}
C {opin.sym} -400 1320 0 0 {name=p55 lab=tap52}
C {opin.sym} -400 1350 0 0 {name=p56 lab=tap53}
C {opin.sym} -400 1380 0 0 {name=p57 lab=tap54}
C {opin.sym} -400 1410 0 0 {name=p58 lab=tap55}
C {opin.sym} -400 1440 0 0 {name=p59 lab=tap56}
C {opin.sym} -400 1470 0 0 {name=p60 lab=tap57}
C {opin.sym} -400 1500 0 0 {name=p61 lab=tap58}
C {opin.sym} -400 1530 0 0 {name=p62 lab=tap59}
C {opin.sym} -400 1560 0 0 {name=p63 lab=tap60}
C {opin.sym} -400 1590 0 0 {name=p64 lab=tap61}
C {opin.sym} -400 1620 0 0 {name=p65 lab=tap62}
C {opin.sym} -400 1650 0 0 {name=p66 lab=tap63}
C {opin.sym} -400 1680 0 0 {name=p67 lab=tap64}
C {opin.sym} -400 1710 0 0 {name=p68 lab=tap65}
C {opin.sym} -400 1740 0 0 {name=p69 lab=tap66}
C {opin.sym} -400 1770 0 0 {name=p70 lab=tap67}
C {opin.sym} -400 1800 0 0 {name=p71 lab=tap68}
C {opin.sym} -400 1830 0 0 {name=p72 lab=tap69}
C {opin.sym} -400 1860 0 0 {name=p73 lab=tap70}
C {opin.sym} -400 1890 0 0 {name=p74 lab=tap71}
C {opin.sym} -400 1920 0 0 {name=p75 lab=tap72}
C {opin.sym} -400 1950 0 0 {name=p76 lab=tap73}
C {opin.sym} -400 1980 0 0 {name=p77 lab=tap74}
C {opin.sym} -400 2010 0 0 {name=p78 lab=tap75}
C {opin.sym} -400 2040 0 0 {name=p79 lab=tap76}
C {opin.sym} -400 2070 0 0 {name=p80 lab=tap77}
C {opin.sym} -400 2100 0 0 {name=p81 lab=tap78}
C {opin.sym} -400 2130 0 0 {name=p82 lab=tap79}
C {opin.sym} -400 2160 0 0 {name=p83 lab=tap80}
C {opin.sym} -400 2190 0 0 {name=p84 lab=tap81}
C {opin.sym} -400 2220 0 0 {name=p85 lab=tap82}
C {opin.sym} -400 2250 0 0 {name=p86 lab=tap83}
C {opin.sym} -400 2280 0 0 {name=p87 lab=tap84}
C {opin.sym} -400 2310 0 0 {name=p88 lab=tap85}
C {opin.sym} -400 2340 0 0 {name=p89 lab=tap86}
C {opin.sym} -400 2370 0 0 {name=p90 lab=tap87}
C {opin.sym} -400 2400 0 0 {name=p91 lab=tap88}
C {opin.sym} -400 2430 0 0 {name=p92 lab=tap89}
C {opin.sym} -400 2460 0 0 {name=p93 lab=tap90}
C {opin.sym} -400 2490 0 0 {name=p94 lab=tap91}
C {opin.sym} -400 2520 0 0 {name=p95 lab=tap92}
C {opin.sym} -400 2550 0 0 {name=p96 lab=tap93}
C {opin.sym} -400 2580 0 0 {name=p97 lab=tap94}
C {opin.sym} -400 2610 0 0 {name=p98 lab=tap95}
C {opin.sym} -400 2640 0 0 {name=p99 lab=tap96}
C {opin.sym} -400 2670 0 0 {name=p100 lab=tap97}
C {opin.sym} -400 2700 0 0 {name=p101 lab=tap98}
C {opin.sym} -400 2730 0 0 {name=p102 lab=tap99}
C {opin.sym} -400 2760 0 0 {name=p103 lab=tap100}
C {opin.sym} -400 2790 0 0 {name=p104 lab=tap101}
C {opin.sym} -400 2820 0 0 {name=p105 lab=tap102}
C {opin.sym} -400 2850 0 0 {name=p106 lab=tap103}
C {opin.sym} -400 2880 0 0 {name=p107 lab=tap104}
C {opin.sym} -400 2910 0 0 {name=p108 lab=tap105}
C {opin.sym} -400 2940 0 0 {name=p109 lab=tap106}
C {opin.sym} -400 2970 0 0 {name=p110 lab=tap107}
C {opin.sym} -400 3000 0 0 {name=p111 lab=tap108}
C {opin.sym} -400 3030 0 0 {name=p112 lab=tap109}
C {opin.sym} -400 3060 0 0 {name=p113 lab=tap110}
C {opin.sym} -400 3090 0 0 {name=p114 lab=tap111}
C {opin.sym} -400 3120 0 0 {name=p115 lab=tap112}
C {opin.sym} -400 3150 0 0 {name=p116 lab=tap113}
C {opin.sym} -400 3180 0 0 {name=p117 lab=tap114}
C {opin.sym} -400 3210 0 0 {name=p118 lab=tap115}
C {opin.sym} -400 3240 0 0 {name=p119 lab=tap116}
C {opin.sym} -400 3270 0 0 {name=p120 lab=tap117}
C {opin.sym} -400 3300 0 0 {name=p121 lab=tap118}
C {opin.sym} -400 3330 0 0 {name=p122 lab=tap119}
C {opin.sym} -400 3360 0 0 {name=p123 lab=tap120}
C {opin.sym} -400 3390 0 0 {name=p124 lab=tap121}
C {opin.sym} -400 3420 0 0 {name=p125 lab=tap122}
C {opin.sym} -400 3450 0 0 {name=p126 lab=tap123}
C {opin.sym} -400 3480 0 0 {name=p127 lab=tap124}
C {opin.sym} -400 3510 0 0 {name=p128 lab=tap125}
C {opin.sym} -400 3540 0 0 {name=p129 lab=tap126}
C {opin.sym} -400 3570 0 0 {name=p130 lab=tap127}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=upper1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R2 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l4 lab=upper1}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=upper2}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R3 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l7 lab=upper2}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=upper3}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R4 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=upper3}
C {lab_pin.sym} 0 330 0 0 {name=l11 lab=upper4}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R5 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l13 lab=upper4}
C {lab_pin.sym} 0 430 0 0 {name=l14 lab=upper5}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R6 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l16 lab=upper5}
C {lab_pin.sym} 0 530 0 0 {name=l17 lab=upper6}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R7 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l19 lab=upper6}
C {lab_pin.sym} 0 630 0 0 {name=l20 lab=upper7}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R8 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l22 lab=upper7}
C {lab_pin.sym} 0 730 0 0 {name=l23 lab=upper8}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R9 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l25 lab=upper8}
C {lab_pin.sym} 0 830 0 0 {name=l26 lab=upper9}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R10 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l28 lab=upper9}
C {lab_pin.sym} 0 930 0 0 {name=l29 lab=upper10}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R11 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l31 lab=upper10}
C {lab_pin.sym} 0 1030 0 0 {name=l32 lab=upper11}
C {lab_pin.sym} -20 1000 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R12 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l34 lab=upper11}
C {lab_pin.sym} 0 1130 0 0 {name=l35 lab=upper12}
C {lab_pin.sym} -20 1100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R13 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l37 lab=upper12}
C {lab_pin.sym} 0 1230 0 0 {name=l38 lab=upper13}
C {lab_pin.sym} -20 1200 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R14 W=0.69 L=9.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l40 lab=upper13}
C {lab_pin.sym} 0 1330 0 0 {name=l41 lab=tap0}
C {lab_pin.sym} -20 1300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R15 W=0.69 L=42.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l43 lab=tap0}
C {lab_pin.sym} 0 1430 0 0 {name=l44 lab=tap1}
C {lab_pin.sym} -20 1400 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R16 W=0.69 L=23.89 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l46 lab=tap1}
C {lab_pin.sym} 0 1530 0 0 {name=l47 lab=tap2}
C {lab_pin.sym} -20 1500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R17 W=0.69 L=14.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l49 lab=tap2}
C {lab_pin.sym} 0 1630 0 0 {name=l50 lab=tap3}
C {lab_pin.sym} -20 1600 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=R18 W=0.69 L=8.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l52 lab=tap3}
C {lab_pin.sym} 0 1730 0 0 {name=l53 lab=tap4}
C {lab_pin.sym} -20 1700 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R19 W=0.69 L=4.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l55 lab=tap4}
C {lab_pin.sym} 0 1830 0 0 {name=l56 lab=tap5}
C {lab_pin.sym} -20 1800 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=R20 W=0.69 L=2.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l58 lab=tap5}
C {lab_pin.sym} 0 1930 0 0 {name=l59 lab=tap6}
C {lab_pin.sym} -20 1900 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=R21 W=0.69 L=1.63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l61 lab=tap6}
C {lab_pin.sym} 0 2030 0 0 {name=l62 lab=tap7}
C {lab_pin.sym} -20 2000 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R22 W=5.73 L=14.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l64 lab=tap7}
C {lab_pin.sym} 0 2130 0 0 {name=l65 lab=tap8}
C {lab_pin.sym} -20 2100 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=R23 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=l67 lab=tap8}
C {lab_pin.sym} 0 2230 0 0 {name=l68 lab=tap9}
C {lab_pin.sym} -20 2200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2300 0 0 {name=R24 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2270 0 0 {name=l70 lab=tap9}
C {lab_pin.sym} 0 2330 0 0 {name=l71 lab=tap10}
C {lab_pin.sym} -20 2300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R25 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l73 lab=tap10}
C {lab_pin.sym} 0 2430 0 0 {name=l74 lab=tap11}
C {lab_pin.sym} -20 2400 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2500 0 0 {name=R26 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2470 0 0 {name=l76 lab=tap11}
C {lab_pin.sym} 0 2530 0 0 {name=l77 lab=tap12}
C {lab_pin.sym} -20 2500 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=R27 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 0 {name=l79 lab=tap12}
C {lab_pin.sym} 0 2630 0 0 {name=l80 lab=tap13}
C {lab_pin.sym} -20 2600 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=R28 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2670 0 0 {name=l82 lab=tap13}
C {lab_pin.sym} 0 2730 0 0 {name=l83 lab=tap14}
C {lab_pin.sym} -20 2700 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=R29 W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 0 {name=l85 lab=tap14}
C {lab_pin.sym} 0 2830 0 0 {name=l86 lab=tap15}
C {lab_pin.sym} -20 2800 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2900 0 0 {name=R30 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2870 0 0 {name=l88 lab=tap15}
C {lab_pin.sym} 0 2930 0 0 {name=l89 lab=tap16}
C {lab_pin.sym} -20 2900 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R31 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l91 lab=tap16}
C {lab_pin.sym} 0 3030 0 0 {name=l92 lab=tap17}
C {lab_pin.sym} -20 3000 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3100 0 0 {name=R32 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3070 0 0 {name=l94 lab=tap17}
C {lab_pin.sym} 0 3130 0 0 {name=l95 lab=tap18}
C {lab_pin.sym} -20 3100 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=R33 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3170 0 0 {name=l97 lab=tap18}
C {lab_pin.sym} 0 3230 0 0 {name=l98 lab=tap19}
C {lab_pin.sym} -20 3200 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3300 0 0 {name=R34 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3270 0 0 {name=l100 lab=tap19}
C {lab_pin.sym} 0 3330 0 0 {name=l101 lab=tap20}
C {lab_pin.sym} -20 3300 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3400 0 0 {name=R35 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 0 {name=l103 lab=tap20}
C {lab_pin.sym} 0 3430 0 0 {name=l104 lab=tap21}
C {lab_pin.sym} -20 3400 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3500 0 0 {name=R36 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3470 0 0 {name=l106 lab=tap21}
C {lab_pin.sym} 0 3530 0 0 {name=l107 lab=tap22}
C {lab_pin.sym} -20 3500 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3600 0 0 {name=R37 W=5.73 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3570 0 0 {name=l109 lab=tap22}
C {lab_pin.sym} 0 3630 0 0 {name=l110 lab=tap23}
C {lab_pin.sym} -20 3600 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3700 0 0 {name=R38 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3670 0 0 {name=l112 lab=tap23}
C {lab_pin.sym} 0 3730 0 0 {name=l113 lab=tap24}
C {lab_pin.sym} -20 3700 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3800 0 0 {name=R39 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3770 0 0 {name=l115 lab=tap24}
C {lab_pin.sym} 0 3830 0 0 {name=l116 lab=tap25}
C {lab_pin.sym} -20 3800 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3900 0 0 {name=R40 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3870 0 0 {name=l118 lab=tap25}
C {lab_pin.sym} 0 3930 0 0 {name=l119 lab=tap26}
C {lab_pin.sym} -20 3900 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R41 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l121 lab=tap26}
C {lab_pin.sym} 200 30 0 0 {name=l122 lab=tap27}
C {lab_pin.sym} 180 0 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R42 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l124 lab=tap27}
C {lab_pin.sym} 200 130 0 0 {name=l125 lab=tap28}
C {lab_pin.sym} 180 100 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R43 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l127 lab=tap28}
C {lab_pin.sym} 200 230 0 0 {name=l128 lab=tap29}
C {lab_pin.sym} 180 200 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R44 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l130 lab=tap29}
C {lab_pin.sym} 200 330 0 0 {name=l131 lab=tap30}
C {lab_pin.sym} 180 300 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R45 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l133 lab=tap30}
C {lab_pin.sym} 200 430 0 0 {name=l134 lab=tap31}
C {lab_pin.sym} 180 400 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R46 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l136 lab=tap31}
C {lab_pin.sym} 200 530 0 0 {name=l137 lab=tap32}
C {lab_pin.sym} 180 500 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R47 W=5.73 L=9.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l139 lab=tap32}
C {lab_pin.sym} 200 630 0 0 {name=l140 lab=tap33}
C {lab_pin.sym} 180 600 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R48 W=5.73 L=8.12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 670 0 0 {name=l142 lab=tap33}
C {lab_pin.sym} 200 730 0 0 {name=l143 lab=tap34}
C {lab_pin.sym} 180 700 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R49 W=5.73 L=8.12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l145 lab=tap34}
C {lab_pin.sym} 200 830 0 0 {name=l146 lab=tap35}
C {lab_pin.sym} 180 800 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=R50 W=5.73 L=8.12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l148 lab=tap35}
C {lab_pin.sym} 200 930 0 0 {name=l149 lab=tap36}
C {lab_pin.sym} 180 900 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=R51 W=5.73 L=9.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 0 0 {name=l151 lab=tap36}
C {lab_pin.sym} 200 1030 0 0 {name=l152 lab=tap37}
C {lab_pin.sym} 180 1000 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1100 0 0 {name=R52 W=5.73 L=16.73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1070 0 0 {name=l154 lab=tap37}
C {lab_pin.sym} 200 1130 0 0 {name=l155 lab=tap38}
C {lab_pin.sym} 180 1100 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R53 W=5.73 L=15.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l157 lab=tap38}
C {lab_pin.sym} 200 1230 0 0 {name=l158 lab=tap39}
C {lab_pin.sym} 180 1200 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=R54 W=5.73 L=15.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l160 lab=tap39}
C {lab_pin.sym} 200 1330 0 0 {name=l161 lab=tap40}
C {lab_pin.sym} 180 1300 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R55 W=5.73 L=15.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l163 lab=tap40}
C {lab_pin.sym} 200 1430 0 0 {name=l164 lab=tap41}
C {lab_pin.sym} 180 1400 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=R56 W=5.73 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1470 0 0 {name=l166 lab=tap41}
C {lab_pin.sym} 200 1530 0 0 {name=l167 lab=tap42}
C {lab_pin.sym} 180 1500 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R57 W=5.73 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 0 {name=l169 lab=tap42}
C {lab_pin.sym} 200 1630 0 0 {name=l170 lab=tap43}
C {lab_pin.sym} 180 1600 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1700 0 0 {name=R58 W=5.73 L=13.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1670 0 0 {name=l172 lab=tap43}
C {lab_pin.sym} 200 1730 0 0 {name=l173 lab=tap44}
C {lab_pin.sym} 180 1700 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=R59 W=5.73 L=13.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1770 0 0 {name=l175 lab=tap44}
C {lab_pin.sym} 200 1830 0 0 {name=l176 lab=tap45}
C {lab_pin.sym} 180 1800 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1900 0 0 {name=R60 W=5.73 L=13.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1870 0 0 {name=l178 lab=tap45}
C {lab_pin.sym} 200 1930 0 0 {name=l179 lab=tap46}
C {lab_pin.sym} 180 1900 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2000 0 0 {name=R61 W=5.73 L=12.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1970 0 0 {name=l181 lab=tap46}
C {lab_pin.sym} 200 2030 0 0 {name=l182 lab=tap47}
C {lab_pin.sym} 180 2000 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2100 0 0 {name=R62 W=5.73 L=12.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2070 0 0 {name=l184 lab=tap47}
C {lab_pin.sym} 200 2130 0 0 {name=l185 lab=tap48}
C {lab_pin.sym} 180 2100 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2200 0 0 {name=R63 W=5.73 L=12.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2170 0 0 {name=l187 lab=tap48}
C {lab_pin.sym} 200 2230 0 0 {name=l188 lab=tap49}
C {lab_pin.sym} 180 2200 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2300 0 0 {name=R64 W=5.73 L=12.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2270 0 0 {name=l190 lab=tap49}
C {lab_pin.sym} 200 2330 0 0 {name=l191 lab=tap50}
C {lab_pin.sym} 180 2300 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2400 0 0 {name=R65 W=5.73 L=10.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2370 0 0 {name=l193 lab=tap50}
C {lab_pin.sym} 200 2430 0 0 {name=l194 lab=tap51}
C {lab_pin.sym} 180 2400 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2500 0 0 {name=R66 W=5.73 L=10.99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2470 0 0 {name=l196 lab=tap51}
C {lab_pin.sym} 200 2530 0 0 {name=l197 lab=tap52}
C {lab_pin.sym} 180 2500 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2600 0 0 {name=R67 W=5.73 L=10.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2570 0 0 {name=l199 lab=tap52}
C {lab_pin.sym} 200 2630 0 0 {name=l200 lab=tap53}
C {lab_pin.sym} 180 2600 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2700 0 0 {name=R68 W=5.73 L=10.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2670 0 0 {name=l202 lab=tap53}
C {lab_pin.sym} 200 2730 0 0 {name=l203 lab=tap54}
C {lab_pin.sym} 180 2700 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2800 0 0 {name=R69 W=5.73 L=10.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2770 0 0 {name=l205 lab=tap54}
C {lab_pin.sym} 200 2830 0 0 {name=l206 lab=tap55}
C {lab_pin.sym} 180 2800 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2900 0 0 {name=R70 W=5.73 L=9.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2870 0 0 {name=l208 lab=tap55}
C {lab_pin.sym} 200 2930 0 0 {name=l209 lab=tap56}
C {lab_pin.sym} 180 2900 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3000 0 0 {name=R71 W=5.73 L=7.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2970 0 0 {name=l211 lab=tap56}
C {lab_pin.sym} 200 3030 0 0 {name=l212 lab=tap57}
C {lab_pin.sym} 180 3000 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3100 0 0 {name=R72 W=5.73 L=4.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3070 0 0 {name=l214 lab=tap57}
C {lab_pin.sym} 200 3130 0 0 {name=l215 lab=tap58}
C {lab_pin.sym} 180 3100 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3200 0 0 {name=R73 W=5.73 L=4.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3170 0 0 {name=l217 lab=tap58}
C {lab_pin.sym} 200 3230 0 0 {name=l218 lab=tap59}
C {lab_pin.sym} 180 3200 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3300 0 0 {name=R74 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3270 0 0 {name=l220 lab=tap59}
C {lab_pin.sym} 200 3330 0 0 {name=l221 lab=tap60}
C {lab_pin.sym} 180 3300 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3400 0 0 {name=R75 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3370 0 0 {name=l223 lab=tap60}
C {lab_pin.sym} 200 3430 0 0 {name=l224 lab=tap61}
C {lab_pin.sym} 180 3400 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3500 0 0 {name=R76 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3470 0 0 {name=l226 lab=tap61}
C {lab_pin.sym} 200 3530 0 0 {name=l227 lab=tap62}
C {lab_pin.sym} 180 3500 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3600 0 0 {name=R77 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3570 0 0 {name=l229 lab=tap62}
C {lab_pin.sym} 200 3630 0 0 {name=l230 lab=tap63}
C {lab_pin.sym} 180 3600 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3700 0 0 {name=R78 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3670 0 0 {name=l232 lab=tap63}
C {lab_pin.sym} 200 3730 0 0 {name=l233 lab=tap64}
C {lab_pin.sym} 180 3700 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3800 0 0 {name=R79 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3770 0 0 {name=l235 lab=tap64}
C {lab_pin.sym} 200 3830 0 0 {name=l236 lab=tap65}
C {lab_pin.sym} 180 3800 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3900 0 0 {name=R80 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3870 0 0 {name=l238 lab=tap65}
C {lab_pin.sym} 200 3930 0 0 {name=l239 lab=tap66}
C {lab_pin.sym} 180 3900 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R81 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l241 lab=tap66}
C {lab_pin.sym} 400 30 0 0 {name=l242 lab=tap67}
C {lab_pin.sym} 380 0 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R82 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l244 lab=tap67}
C {lab_pin.sym} 400 130 0 0 {name=l245 lab=tap68}
C {lab_pin.sym} 380 100 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R83 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l247 lab=tap68}
C {lab_pin.sym} 400 230 0 0 {name=l248 lab=tap69}
C {lab_pin.sym} 380 200 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R84 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l250 lab=tap69}
C {lab_pin.sym} 400 330 0 0 {name=l251 lab=tap70}
C {lab_pin.sym} 380 300 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R85 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l253 lab=tap70}
C {lab_pin.sym} 400 430 0 0 {name=l254 lab=tap71}
C {lab_pin.sym} 380 400 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R86 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l256 lab=tap71}
C {lab_pin.sym} 400 530 0 0 {name=l257 lab=tap72}
C {lab_pin.sym} 380 500 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R87 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l259 lab=tap72}
C {lab_pin.sym} 400 630 0 0 {name=l260 lab=tap73}
C {lab_pin.sym} 380 600 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R88 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 670 0 0 {name=l262 lab=tap73}
C {lab_pin.sym} 400 730 0 0 {name=l263 lab=tap74}
C {lab_pin.sym} 380 700 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R89 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l265 lab=tap74}
C {lab_pin.sym} 400 830 0 0 {name=l266 lab=tap75}
C {lab_pin.sym} 380 800 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R90 W=5.73 L=3.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l268 lab=tap75}
C {lab_pin.sym} 400 930 0 0 {name=l269 lab=tap76}
C {lab_pin.sym} 380 900 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R91 W=5.73 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l271 lab=tap76}
C {lab_pin.sym} 400 1030 0 0 {name=l272 lab=tap77}
C {lab_pin.sym} 380 1000 0 0 {name=l273 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=R92 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1070 0 0 {name=l274 lab=tap77}
C {lab_pin.sym} 400 1130 0 0 {name=l275 lab=tap78}
C {lab_pin.sym} 380 1100 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R93 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l277 lab=tap78}
C {lab_pin.sym} 400 1230 0 0 {name=l278 lab=tap79}
C {lab_pin.sym} 380 1200 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=R94 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1270 0 0 {name=l280 lab=tap79}
C {lab_pin.sym} 400 1330 0 0 {name=l281 lab=tap80}
C {lab_pin.sym} 380 1300 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=R95 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1370 0 0 {name=l283 lab=tap80}
C {lab_pin.sym} 400 1430 0 0 {name=l284 lab=tap81}
C {lab_pin.sym} 380 1400 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=R96 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l286 lab=tap81}
C {lab_pin.sym} 400 1530 0 0 {name=l287 lab=tap82}
C {lab_pin.sym} 380 1500 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=R97 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1570 0 0 {name=l289 lab=tap82}
C {lab_pin.sym} 400 1630 0 0 {name=l290 lab=tap83}
C {lab_pin.sym} 380 1600 0 0 {name=l291 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1700 0 0 {name=R98 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1670 0 0 {name=l292 lab=tap83}
C {lab_pin.sym} 400 1730 0 0 {name=l293 lab=tap84}
C {lab_pin.sym} 380 1700 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=R99 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l295 lab=tap84}
C {lab_pin.sym} 400 1830 0 0 {name=l296 lab=tap85}
C {lab_pin.sym} 380 1800 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1900 0 0 {name=R100 W=5.73 L=2.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1870 0 0 {name=l298 lab=tap85}
C {lab_pin.sym} 400 1930 0 0 {name=l299 lab=tap86}
C {lab_pin.sym} 380 1900 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2000 0 0 {name=R101 W=5.73 L=2.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 0 {name=l301 lab=tap86}
C {lab_pin.sym} 400 2030 0 0 {name=l302 lab=tap87}
C {lab_pin.sym} 380 2000 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=R102 W=5.73 L=6.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2070 0 0 {name=l304 lab=tap87}
C {lab_pin.sym} 400 2130 0 0 {name=l305 lab=tap88}
C {lab_pin.sym} 380 2100 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2200 0 0 {name=R103 W=5.73 L=6.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2170 0 0 {name=l307 lab=tap88}
C {lab_pin.sym} 400 2230 0 0 {name=l308 lab=tap89}
C {lab_pin.sym} 380 2200 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2300 0 0 {name=R104 W=5.73 L=6.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2270 0 0 {name=l310 lab=tap89}
C {lab_pin.sym} 400 2330 0 0 {name=l311 lab=tap90}
C {lab_pin.sym} 380 2300 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=R105 W=5.73 L=5.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 0 {name=l313 lab=tap90}
C {lab_pin.sym} 400 2430 0 0 {name=l314 lab=tap91}
C {lab_pin.sym} 380 2400 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2500 0 0 {name=R106 W=5.73 L=3.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2470 0 0 {name=l316 lab=tap91}
C {lab_pin.sym} 400 2530 0 0 {name=l317 lab=tap92}
C {lab_pin.sym} 380 2500 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2600 0 0 {name=R107 W=5.73 L=2.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2570 0 0 {name=l319 lab=tap92}
C {lab_pin.sym} 400 2630 0 0 {name=l320 lab=tap93}
C {lab_pin.sym} 380 2600 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2700 0 0 {name=R108 W=5.73 L=2.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2670 0 0 {name=l322 lab=tap93}
C {lab_pin.sym} 400 2730 0 0 {name=l323 lab=tap94}
C {lab_pin.sym} 380 2700 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2800 0 0 {name=R109 W=5.73 L=2.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2770 0 0 {name=l325 lab=tap94}
C {lab_pin.sym} 400 2830 0 0 {name=l326 lab=tap95}
C {lab_pin.sym} 380 2800 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2900 0 0 {name=R110 W=5.73 L=2.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2870 0 0 {name=l328 lab=tap95}
C {lab_pin.sym} 400 2930 0 0 {name=l329 lab=tap96}
C {lab_pin.sym} 380 2900 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3000 0 0 {name=R111 W=5.73 L=2.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 0 {name=l331 lab=tap96}
C {lab_pin.sym} 400 3030 0 0 {name=l332 lab=tap97}
C {lab_pin.sym} 380 3000 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3100 0 0 {name=R112 W=5.73 L=2.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3070 0 0 {name=l334 lab=tap97}
C {lab_pin.sym} 400 3130 0 0 {name=l335 lab=tap98}
C {lab_pin.sym} 380 3100 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3200 0 0 {name=R113 W=5.73 L=2.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3170 0 0 {name=l337 lab=tap98}
C {lab_pin.sym} 400 3230 0 0 {name=l338 lab=tap99}
C {lab_pin.sym} 380 3200 0 0 {name=l339 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3300 0 0 {name=R114 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3270 0 0 {name=l340 lab=tap99}
C {lab_pin.sym} 400 3330 0 0 {name=l341 lab=tap100}
C {lab_pin.sym} 380 3300 0 0 {name=l342 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3400 0 0 {name=R115 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3370 0 0 {name=l343 lab=tap100}
C {lab_pin.sym} 400 3430 0 0 {name=l344 lab=tap101}
C {lab_pin.sym} 380 3400 0 0 {name=l345 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3500 0 0 {name=R116 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3470 0 0 {name=l346 lab=tap101}
C {lab_pin.sym} 400 3530 0 0 {name=l347 lab=tap102}
C {lab_pin.sym} 380 3500 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3600 0 0 {name=R117 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3570 0 0 {name=l349 lab=tap102}
C {lab_pin.sym} 400 3630 0 0 {name=l350 lab=tap103}
C {lab_pin.sym} 380 3600 0 0 {name=l351 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3700 0 0 {name=R118 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3670 0 0 {name=l352 lab=tap103}
C {lab_pin.sym} 400 3730 0 0 {name=l353 lab=tap104}
C {lab_pin.sym} 380 3700 0 0 {name=l354 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3800 0 0 {name=R119 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3770 0 0 {name=l355 lab=tap104}
C {lab_pin.sym} 400 3830 0 0 {name=l356 lab=tap105}
C {lab_pin.sym} 380 3800 0 0 {name=l357 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 3900 0 0 {name=R120 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3870 0 0 {name=l358 lab=tap105}
C {lab_pin.sym} 400 3930 0 0 {name=l359 lab=tap106}
C {lab_pin.sym} 380 3900 0 0 {name=l360 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R121 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l361 lab=tap106}
C {lab_pin.sym} 600 30 0 0 {name=l362 lab=tap107}
C {lab_pin.sym} 580 0 0 0 {name=l363 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=R122 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l364 lab=tap107}
C {lab_pin.sym} 600 130 0 0 {name=l365 lab=tap108}
C {lab_pin.sym} 580 100 0 0 {name=l366 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R123 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l367 lab=tap108}
C {lab_pin.sym} 600 230 0 0 {name=l368 lab=tap109}
C {lab_pin.sym} 580 200 0 0 {name=l369 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R124 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l370 lab=tap109}
C {lab_pin.sym} 600 330 0 0 {name=l371 lab=tap110}
C {lab_pin.sym} 580 300 0 0 {name=l372 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R125 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l373 lab=tap110}
C {lab_pin.sym} 600 430 0 0 {name=l374 lab=tap111}
C {lab_pin.sym} 580 400 0 0 {name=l375 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=R126 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l376 lab=tap111}
C {lab_pin.sym} 600 530 0 0 {name=l377 lab=tap112}
C {lab_pin.sym} 580 500 0 0 {name=l378 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R127 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l379 lab=tap112}
C {lab_pin.sym} 600 630 0 0 {name=l380 lab=tap113}
C {lab_pin.sym} 580 600 0 0 {name=l381 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R128 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l382 lab=tap113}
C {lab_pin.sym} 600 730 0 0 {name=l383 lab=tap114}
C {lab_pin.sym} 580 700 0 0 {name=l384 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R129 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l385 lab=tap114}
C {lab_pin.sym} 600 830 0 0 {name=l386 lab=tap115}
C {lab_pin.sym} 580 800 0 0 {name=l387 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R130 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l388 lab=tap115}
C {lab_pin.sym} 600 930 0 0 {name=l389 lab=tap116}
C {lab_pin.sym} 580 900 0 0 {name=l390 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R131 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l391 lab=tap116}
C {lab_pin.sym} 600 1030 0 0 {name=l392 lab=tap117}
C {lab_pin.sym} 580 1000 0 0 {name=l393 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=R132 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l394 lab=tap117}
C {lab_pin.sym} 600 1130 0 0 {name=l395 lab=tap118}
C {lab_pin.sym} 580 1100 0 0 {name=l396 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R133 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l397 lab=tap118}
C {lab_pin.sym} 600 1230 0 0 {name=l398 lab=tap119}
C {lab_pin.sym} 580 1200 0 0 {name=l399 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1300 0 0 {name=R134 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1270 0 0 {name=l400 lab=tap119}
C {lab_pin.sym} 600 1330 0 0 {name=l401 lab=tap120}
C {lab_pin.sym} 580 1300 0 0 {name=l402 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=R135 W=5.73 L=1.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l403 lab=tap120}
C {lab_pin.sym} 600 1430 0 0 {name=l404 lab=tap121}
C {lab_pin.sym} 580 1400 0 0 {name=l405 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R136 W=5.73 L=4.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l406 lab=tap121}
C {lab_pin.sym} 600 1530 0 0 {name=l407 lab=tap122}
C {lab_pin.sym} 580 1500 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1600 0 0 {name=R137 W=5.73 L=7.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1570 0 0 {name=l409 lab=tap122}
C {lab_pin.sym} 600 1630 0 0 {name=l410 lab=tap123}
C {lab_pin.sym} 580 1600 0 0 {name=l411 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1700 0 0 {name=R138 W=5.73 L=15.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1670 0 0 {name=l412 lab=tap123}
C {lab_pin.sym} 600 1730 0 0 {name=l413 lab=tap124}
C {lab_pin.sym} 580 1700 0 0 {name=l414 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 0 {name=R139 W=0.69 L=2.73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1770 0 0 {name=l415 lab=tap124}
C {lab_pin.sym} 600 1830 0 0 {name=l416 lab=tap125}
C {lab_pin.sym} 580 1800 0 0 {name=l417 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1900 0 0 {name=R140 W=0.69 L=4.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1870 0 0 {name=l418 lab=tap125}
C {lab_pin.sym} 600 1930 0 0 {name=l419 lab=tap126}
C {lab_pin.sym} 580 1900 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2000 0 0 {name=R141 W=0.69 L=9.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=l421 lab=tap126}
C {lab_pin.sym} 600 2030 0 0 {name=l422 lab=tap127}
C {lab_pin.sym} 580 2000 0 0 {name=l423 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=R142 W=0.69 L=14.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l424 lab=tap127}
C {lab_pin.sym} 600 2130 0 0 {name=l425 lab=lower1}
C {lab_pin.sym} 580 2100 0 0 {name=l426 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2200 0 0 {name=R143 W=0.69 L=14.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2170 0 0 {name=l427 lab=lower1}
C {lab_pin.sym} 600 2230 0 0 {name=l428 lab=lower2}
C {lab_pin.sym} 580 2200 0 0 {name=l429 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2300 0 0 {name=R144 W=0.69 L=14.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2270 0 0 {name=l430 lab=lower2}
C {lab_pin.sym} 600 2330 0 0 {name=l431 lab=lower3}
C {lab_pin.sym} 580 2300 0 0 {name=l432 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2400 0 0 {name=R145 W=0.69 L=14.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2370 0 0 {name=l433 lab=lower3}
C {lab_pin.sym} 600 2430 0 0 {name=l434 lab=lower4}
C {lab_pin.sym} 580 2400 0 0 {name=l435 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2500 0 0 {name=R146 W=0.69 L=14.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2470 0 0 {name=l436 lab=lower4}
C {lab_pin.sym} 600 2530 0 0 {name=l437 lab=foot}
C {lab_pin.sym} 580 2500 0 0 {name=l438 lab=vss}
T {upper and lower ends, narrow for area} -200 -120 0 0 0.2 0.2 {}
T {taps of 5.73 um poly: steps of 0.29 % of D where the corners trim, 0.6 % between them; the coarse ends in 0.69 um poly} -200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1 W=2.0 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l439 lab=foot}
C {lab_pin.sym} 820 -30 0 0 {name=l440 lab=foot}
C {lab_pin.sym} 820 30 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l442 lab=vss}
T {replica of the starving nfet, so the taps follow threshold and supply} 830 -20 0 0 0.2 0.2 {}
