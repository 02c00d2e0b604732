v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -30 0 0 {name=p2 lab=dp0}
C {ipin.sym} -300 0 0 0 {name=p3 lab=dn0}
C {ipin.sym} -300 30 0 0 {name=p4 lab=dp1}
C {ipin.sym} -300 60 0 0 {name=p5 lab=dn1}
C {ipin.sym} -300 90 0 0 {name=p6 lab=dp2}
C {ipin.sym} -300 120 0 0 {name=p7 lab=dn2}
C {ipin.sym} -300 150 0 0 {name=p8 lab=dp3}
C {ipin.sym} -300 180 0 0 {name=p9 lab=dn3}
C {ipin.sym} -300 210 0 0 {name=p10 lab=dp4}
C {ipin.sym} -300 240 0 0 {name=p11 lab=dn4}
C {ipin.sym} -300 270 0 0 {name=p12 lab=dp5}
C {ipin.sym} -300 300 0 0 {name=p13 lab=dn5}
C {ipin.sym} -300 330 0 0 {name=p14 lab=dp6}
C {ipin.sym} -300 360 0 0 {name=p15 lab=dn6}
C {ipin.sym} -300 390 0 0 {name=p16 lab=dp7}
C {ipin.sym} -300 420 0 0 {name=p17 lab=dn7}
C {opin.sym} -300 450 0 0 {name=p18 lab=d5}
C {opin.sym} -300 480 0 0 {name=p19 lab=d4}
C {opin.sym} -300 510 0 0 {name=p20 lab=d3}
C {opin.sym} -300 540 0 0 {name=p21 lab=d2}
C {opin.sym} -300 570 0 0 {name=p22 lab=d1}
C {opin.sym} -300 600 0 0 {name=p23 lab=d0}
C {iopin.sym} -300 630 0 0 {name=p24 lab=vddd}
C {iopin.sym} -300 660 0 0 {name=p25 lab=vss}
T {CLOCK PULSE} 0 80 0 0 0.5 0.5 {}
T {delayed ck inverted} 0 210 0 0 0.3 0.3 {}
T {three stages set the pulse width, about 0.12 ns at tt} 0 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 360 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l26 lab=ckd1}
C {lab_pin.sym} 80 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 40 360 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 80 360 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 360 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l30 lab=vddd}
C {lab_pin.sym} 340 390 0 1 {name=l31 lab=ckd1}
C {lab_pin.sym} 300 360 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 340 360 0 1 {name=l33 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 360 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 330 0 1 {name=l34 lab=ckd2}
C {lab_pin.sym} 600 390 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 560 360 0 0 {name=l36 lab=ckd1}
C {lab_pin.sym} 600 360 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l38 lab=vddd}
C {lab_pin.sym} 860 390 0 1 {name=l39 lab=ckd2}
C {lab_pin.sym} 820 360 0 0 {name=l40 lab=ckd1}
C {lab_pin.sym} 860 360 0 1 {name=l41 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l42 lab=ckd3}
C {lab_pin.sym} 1120 390 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1080 360 0 0 {name=l44 lab=ckd2}
C {lab_pin.sym} 1120 360 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 360 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 330 0 1 {name=l46 lab=vddd}
C {lab_pin.sym} 1380 390 0 1 {name=l47 lab=ckd3}
C {lab_pin.sym} 1340 360 0 0 {name=l48 lab=ckd2}
C {lab_pin.sym} 1380 360 0 1 {name=l49 lab=vddd}
T {write pulse after the rising edge of ck} 0 430 0 0 0.3 0.3 {}
T {p and pb drive six latches, about 15 fF each} 0 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 580 0 0 {name=MN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 550 0 1 {name=l50 lab=pb}
C {lab_pin.sym} 80 610 0 1 {name=l51 lab=pb_1}
C {lab_pin.sym} 40 580 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 80 580 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 0 {name=MN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 1 {name=l54 lab=pb_1}
C {lab_pin.sym} 340 610 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 300 580 0 0 {name=l56 lab=ckd3}
C {lab_pin.sym} 340 580 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 580 0 0 {name=MP4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 550 0 1 {name=l58 lab=vddd}
C {lab_pin.sym} 600 610 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 560 580 0 0 {name=l60 lab=ck}
C {lab_pin.sym} 600 580 0 1 {name=l61 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 580 0 0 {name=MP5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l62 lab=vddd}
C {lab_pin.sym} 860 610 0 1 {name=l63 lab=pb}
C {lab_pin.sym} 820 580 0 0 {name=l64 lab=ckd3}
C {lab_pin.sym} 860 580 0 1 {name=l65 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 1 {name=l66 lab=p}
C {lab_pin.sym} 1120 610 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1080 580 0 0 {name=l68 lab=pb}
C {lab_pin.sym} 1120 580 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 580 0 0 {name=MP6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 550 0 1 {name=l70 lab=vddd}
C {lab_pin.sym} 1380 610 0 1 {name=l71 lab=p}
C {lab_pin.sym} 1340 580 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 1380 580 0 1 {name=l73 lab=vddd}
C {sg13g2_pr/cap_cpara.sym} 1620 580 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l74 lab=p}
C {lab_pin.sym} 1620 610 0 0 {name=l75 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 580 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1740 550 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 1740 610 0 0 {name=l77 lab=vss}
T {CODE} 0 660 0 0 0.5 0.5 {}
T {m0 = dp1 dn2 + dp3 and f0 = dp5 dn6 + dp7} 0 790 0 0 0.3 0.3 {}
T {static, both polarities, wide enough to write a latch through two transmission gates} 0 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 940 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 910 0 1 {name=l78 lab=m0b}
C {lab_pin.sym} 80 970 0 1 {name=l79 lab=m0b_2}
C {lab_pin.sym} 40 940 0 0 {name=l80 lab=dp1}
C {lab_pin.sym} 80 940 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 940 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 910 0 1 {name=l82 lab=m0b_2}
C {lab_pin.sym} 340 970 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 300 940 0 0 {name=l84 lab=dn2}
C {lab_pin.sym} 340 940 0 1 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 940 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 910 0 1 {name=l86 lab=m0b}
C {lab_pin.sym} 600 970 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 560 940 0 0 {name=l88 lab=dp3}
C {lab_pin.sym} 600 940 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 940 0 0 {name=MP7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 1 {name=l90 lab=vddd}
C {lab_pin.sym} 860 970 0 1 {name=l91 lab=m0b_p_3}
C {lab_pin.sym} 820 940 0 0 {name=l92 lab=dp1}
C {lab_pin.sym} 860 940 0 1 {name=l93 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 940 0 0 {name=MP8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 910 0 1 {name=l94 lab=vddd}
C {lab_pin.sym} 1120 970 0 1 {name=l95 lab=m0b_p_3}
C {lab_pin.sym} 1080 940 0 0 {name=l96 lab=dn2}
C {lab_pin.sym} 1120 940 0 1 {name=l97 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 940 0 0 {name=MP9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 910 0 1 {name=l98 lab=m0b_p_3}
C {lab_pin.sym} 1380 970 0 1 {name=l99 lab=m0b}
C {lab_pin.sym} 1340 940 0 0 {name=l100 lab=dp3}
C {lab_pin.sym} 1380 940 0 1 {name=l101 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 940 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 910 0 1 {name=l102 lab=m0}
C {lab_pin.sym} 1640 970 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1600 940 0 0 {name=l104 lab=m0b}
C {lab_pin.sym} 1640 940 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 940 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 910 0 1 {name=l106 lab=vddd}
C {lab_pin.sym} 1900 970 0 1 {name=l107 lab=m0}
C {lab_pin.sym} 1860 940 0 0 {name=l108 lab=m0b}
C {lab_pin.sym} 1900 940 0 1 {name=l109 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 940 0 0 {name=MN11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 910 0 1 {name=l110 lab=f0b}
C {lab_pin.sym} 2160 970 0 1 {name=l111 lab=f0b_4}
C {lab_pin.sym} 2120 940 0 0 {name=l112 lab=dp5}
C {lab_pin.sym} 2160 940 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 940 0 0 {name=MN12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 910 0 1 {name=l114 lab=f0b_4}
C {lab_pin.sym} 2420 970 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2380 940 0 0 {name=l116 lab=dn6}
C {lab_pin.sym} 2420 940 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 940 0 0 {name=MN13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 910 0 1 {name=l118 lab=f0b}
C {lab_pin.sym} 2680 970 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2640 940 0 0 {name=l120 lab=dp7}
C {lab_pin.sym} 2680 940 0 1 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 940 0 0 {name=MP11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 910 0 1 {name=l122 lab=vddd}
C {lab_pin.sym} 2940 970 0 1 {name=l123 lab=f0b_p_5}
C {lab_pin.sym} 2900 940 0 0 {name=l124 lab=dp5}
C {lab_pin.sym} 2940 940 0 1 {name=l125 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 940 0 0 {name=MP12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 910 0 1 {name=l126 lab=vddd}
C {lab_pin.sym} 3200 970 0 1 {name=l127 lab=f0b_p_5}
C {lab_pin.sym} 3160 940 0 0 {name=l128 lab=dn6}
C {lab_pin.sym} 3200 940 0 1 {name=l129 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 940 0 0 {name=MP13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 910 0 1 {name=l130 lab=f0b_p_5}
C {lab_pin.sym} 3460 970 0 1 {name=l131 lab=f0b}
C {lab_pin.sym} 3420 940 0 0 {name=l132 lab=dp7}
C {lab_pin.sym} 3460 940 0 1 {name=l133 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 940 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 910 0 1 {name=l134 lab=f0}
C {lab_pin.sym} 3720 970 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3680 940 0 0 {name=l136 lab=f0b}
C {lab_pin.sym} 3720 940 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 940 0 0 {name=MP14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 910 0 1 {name=l138 lab=vddd}
C {lab_pin.sym} 3980 970 0 1 {name=l139 lab=f0}
C {lab_pin.sym} 3940 940 0 0 {name=l140 lab=f0b}
C {lab_pin.sym} 3980 940 0 1 {name=l141 lab=vddd}
T {sr = s xor r, which is also the inverted d2} 0 1010 0 0 0.3 0.3 {}
T {static, it selects the fine bits and drives four transmission gates} 0 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1160 0 0 {name=MN15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1130 0 1 {name=l142 lab=sr}
C {lab_pin.sym} 80 1190 0 1 {name=l143 lab=sr_6}
C {lab_pin.sym} 40 1160 0 0 {name=l144 lab=dp0}
C {lab_pin.sym} 80 1160 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1160 0 0 {name=MN16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 1 {name=l146 lab=sr_6}
C {lab_pin.sym} 340 1190 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 300 1160 0 0 {name=l148 lab=dp4}
C {lab_pin.sym} 340 1160 0 1 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1160 0 0 {name=MN17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1130 0 1 {name=l150 lab=sr}
C {lab_pin.sym} 600 1190 0 1 {name=l151 lab=sr_7}
C {lab_pin.sym} 560 1160 0 0 {name=l152 lab=dn0}
C {lab_pin.sym} 600 1160 0 1 {name=l153 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1160 0 0 {name=MN18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l154 lab=sr_7}
C {lab_pin.sym} 860 1190 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 820 1160 0 0 {name=l156 lab=dn4}
C {lab_pin.sym} 860 1160 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1160 0 0 {name=MP15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l158 lab=vddd}
C {lab_pin.sym} 1120 1190 0 1 {name=l159 lab=sr_p_8}
C {lab_pin.sym} 1080 1160 0 0 {name=l160 lab=dp0}
C {lab_pin.sym} 1120 1160 0 1 {name=l161 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1160 0 0 {name=MP16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1130 0 1 {name=l162 lab=vddd}
C {lab_pin.sym} 1380 1190 0 1 {name=l163 lab=sr_p_8}
C {lab_pin.sym} 1340 1160 0 0 {name=l164 lab=dp4}
C {lab_pin.sym} 1380 1160 0 1 {name=l165 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1160 0 0 {name=MP17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1130 0 1 {name=l166 lab=sr_p_8}
C {lab_pin.sym} 1640 1190 0 1 {name=l167 lab=sr}
C {lab_pin.sym} 1600 1160 0 0 {name=l168 lab=dn0}
C {lab_pin.sym} 1640 1160 0 1 {name=l169 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1160 0 0 {name=MP18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1130 0 1 {name=l170 lab=sr_p_8}
C {lab_pin.sym} 1900 1190 0 1 {name=l171 lab=sr}
C {lab_pin.sym} 1860 1160 0 0 {name=l172 lab=dn4}
C {lab_pin.sym} 1900 1160 0 1 {name=l173 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1160 0 0 {name=MN19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1130 0 1 {name=l174 lab=srb}
C {lab_pin.sym} 2160 1190 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2120 1160 0 0 {name=l176 lab=sr}
C {lab_pin.sym} 2160 1160 0 1 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1160 0 0 {name=MP19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1130 0 1 {name=l178 lab=vddd}
C {lab_pin.sym} 2420 1190 0 1 {name=l179 lab=srb}
C {lab_pin.sym} 2380 1160 0 0 {name=l180 lab=sr}
C {lab_pin.sym} 2420 1160 0 1 {name=l181 lab=vddd}
T {inverted d4 and d3 selected by the coarse sign rails} 0 1230 0 0 0.3 0.3 {}
T {transmission gates on rails that are complementary whenever the latch is open; wide enough to write a latch within the pulse} 0 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1380 0 0 {name=MN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1350 0 1 {name=l182 lab=dn2}
C {lab_pin.sym} 80 1410 0 1 {name=l183 lab=x4}
C {lab_pin.sym} 40 1380 0 0 {name=l184 lab=dp0}
C {lab_pin.sym} 80 1380 0 1 {name=l185 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1380 0 0 {name=MP20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1350 0 1 {name=l186 lab=dn2}
C {lab_pin.sym} 340 1410 0 1 {name=l187 lab=x4}
C {lab_pin.sym} 300 1380 0 0 {name=l188 lab=dn0}
C {lab_pin.sym} 340 1380 0 1 {name=l189 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1380 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1350 0 1 {name=l190 lab=dp2}
C {lab_pin.sym} 600 1410 0 1 {name=l191 lab=x4}
C {lab_pin.sym} 560 1380 0 0 {name=l192 lab=dn0}
C {lab_pin.sym} 600 1380 0 1 {name=l193 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1380 0 0 {name=MP21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1350 0 1 {name=l194 lab=dp2}
C {lab_pin.sym} 860 1410 0 1 {name=l195 lab=x4}
C {lab_pin.sym} 820 1380 0 0 {name=l196 lab=dp0}
C {lab_pin.sym} 860 1380 0 1 {name=l197 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1380 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1350 0 1 {name=l198 lab=m0b}
C {lab_pin.sym} 1120 1410 0 1 {name=l199 lab=x3}
C {lab_pin.sym} 1080 1380 0 0 {name=l200 lab=dp0}
C {lab_pin.sym} 1120 1380 0 1 {name=l201 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1380 0 0 {name=MP22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1350 0 1 {name=l202 lab=m0b}
C {lab_pin.sym} 1380 1410 0 1 {name=l203 lab=x3}
C {lab_pin.sym} 1340 1380 0 0 {name=l204 lab=dn0}
C {lab_pin.sym} 1380 1380 0 1 {name=l205 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1380 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1350 0 1 {name=l206 lab=m0}
C {lab_pin.sym} 1640 1410 0 1 {name=l207 lab=x3}
C {lab_pin.sym} 1600 1380 0 0 {name=l208 lab=dn0}
C {lab_pin.sym} 1640 1380 0 1 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1380 0 0 {name=MP23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1350 0 1 {name=l210 lab=m0}
C {lab_pin.sym} 1900 1410 0 1 {name=l211 lab=x3}
C {lab_pin.sym} 1860 1380 0 0 {name=l212 lab=dp0}
C {lab_pin.sym} 1900 1380 0 1 {name=l213 lab=vddd}
T {inverted d1 and d0 selected by sr} 0 1450 0 0 0.3 0.3 {}
T {same gates as above} 0 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1600 0 0 {name=MN24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1570 0 1 {name=l214 lab=dp6}
C {lab_pin.sym} 80 1630 0 1 {name=l215 lab=x1}
C {lab_pin.sym} 40 1600 0 0 {name=l216 lab=sr}
C {lab_pin.sym} 80 1600 0 1 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1600 0 0 {name=MP24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l218 lab=dp6}
C {lab_pin.sym} 340 1630 0 1 {name=l219 lab=x1}
C {lab_pin.sym} 300 1600 0 0 {name=l220 lab=srb}
C {lab_pin.sym} 340 1600 0 1 {name=l221 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1600 0 0 {name=MN25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l222 lab=dn6}
C {lab_pin.sym} 600 1630 0 1 {name=l223 lab=x1}
C {lab_pin.sym} 560 1600 0 0 {name=l224 lab=srb}
C {lab_pin.sym} 600 1600 0 1 {name=l225 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=MP25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l226 lab=dn6}
C {lab_pin.sym} 860 1630 0 1 {name=l227 lab=x1}
C {lab_pin.sym} 820 1600 0 0 {name=l228 lab=sr}
C {lab_pin.sym} 860 1600 0 1 {name=l229 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MN26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 1 {name=l230 lab=f0}
C {lab_pin.sym} 1120 1630 0 1 {name=l231 lab=x0}
C {lab_pin.sym} 1080 1600 0 0 {name=l232 lab=sr}
C {lab_pin.sym} 1120 1600 0 1 {name=l233 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1600 0 0 {name=MP26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1570 0 1 {name=l234 lab=f0}
C {lab_pin.sym} 1380 1630 0 1 {name=l235 lab=x0}
C {lab_pin.sym} 1340 1600 0 0 {name=l236 lab=srb}
C {lab_pin.sym} 1380 1600 0 1 {name=l237 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1600 0 0 {name=MN27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1570 0 1 {name=l238 lab=f0b}
C {lab_pin.sym} 1640 1630 0 1 {name=l239 lab=x0}
C {lab_pin.sym} 1600 1600 0 0 {name=l240 lab=srb}
C {lab_pin.sym} 1640 1600 0 1 {name=l241 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1600 0 0 {name=MP27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l242 lab=f0b}
C {lab_pin.sym} 1900 1630 0 1 {name=l243 lab=x0}
C {lab_pin.sym} 1860 1600 0 0 {name=l244 lab=sr}
C {lab_pin.sym} 1900 1600 0 1 {name=l245 lab=vddd}
T {OUTPUT REGISTER} 0 1680 0 0 0.5 0.5 {}
T {latch of d5} 0 1810 0 0 0.3 0.3 {}
T {open during the pulse; minimum clocked feedback holds it through power-down} 0 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1960 0 0 {name=MN28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1930 0 1 {name=l246 lab=dn0}
C {lab_pin.sym} 80 1990 0 1 {name=l247 lab=q5}
C {lab_pin.sym} 40 1960 0 0 {name=l248 lab=p}
C {lab_pin.sym} 80 1960 0 1 {name=l249 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1960 0 0 {name=MP28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1930 0 1 {name=l250 lab=dn0}
C {lab_pin.sym} 340 1990 0 1 {name=l251 lab=q5}
C {lab_pin.sym} 300 1960 0 0 {name=l252 lab=pb}
C {lab_pin.sym} 340 1960 0 1 {name=l253 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1960 0 0 {name=MN29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1930 0 1 {name=l254 lab=d5}
C {lab_pin.sym} 600 1990 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 560 1960 0 0 {name=l256 lab=q5}
C {lab_pin.sym} 600 1960 0 1 {name=l257 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1960 0 0 {name=MP29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1930 0 1 {name=l258 lab=vddd}
C {lab_pin.sym} 860 1990 0 1 {name=l259 lab=d5}
C {lab_pin.sym} 820 1960 0 0 {name=l260 lab=q5}
C {lab_pin.sym} 860 1960 0 1 {name=l261 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1960 0 0 {name=MP30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1930 0 1 {name=l262 lab=vddd}
C {lab_pin.sym} 1120 1990 0 1 {name=l263 lab=fp5}
C {lab_pin.sym} 1080 1960 0 0 {name=l264 lab=d5}
C {lab_pin.sym} 1120 1960 0 1 {name=l265 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1960 0 0 {name=MP31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1930 0 1 {name=l266 lab=fp5}
C {lab_pin.sym} 1380 1990 0 1 {name=l267 lab=q5}
C {lab_pin.sym} 1340 1960 0 0 {name=l268 lab=p}
C {lab_pin.sym} 1380 1960 0 1 {name=l269 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1960 0 0 {name=MN30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1930 0 1 {name=l270 lab=q5}
C {lab_pin.sym} 1640 1990 0 1 {name=l271 lab=fn5}
C {lab_pin.sym} 1600 1960 0 0 {name=l272 lab=pb}
C {lab_pin.sym} 1640 1960 0 1 {name=l273 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1960 0 0 {name=MN31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1930 0 1 {name=l274 lab=fn5}
C {lab_pin.sym} 1900 1990 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1860 1960 0 0 {name=l276 lab=d5}
C {lab_pin.sym} 1900 1960 0 1 {name=l277 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 1960 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2140 1930 0 0 {name=l278 lab=q5}
C {lab_pin.sym} 2140 1990 0 0 {name=l279 lab=vss}
T {latch of d4} 0 2030 0 0 0.3 0.3 {}
T {open during the pulse; minimum clocked feedback holds it through power-down} 0 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2180 0 0 {name=MN32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2150 0 1 {name=l280 lab=x4}
C {lab_pin.sym} 80 2210 0 1 {name=l281 lab=q4}
C {lab_pin.sym} 40 2180 0 0 {name=l282 lab=p}
C {lab_pin.sym} 80 2180 0 1 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2180 0 0 {name=MP32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2150 0 1 {name=l284 lab=x4}
C {lab_pin.sym} 340 2210 0 1 {name=l285 lab=q4}
C {lab_pin.sym} 300 2180 0 0 {name=l286 lab=pb}
C {lab_pin.sym} 340 2180 0 1 {name=l287 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2180 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2150 0 1 {name=l288 lab=d4}
C {lab_pin.sym} 600 2210 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 560 2180 0 0 {name=l290 lab=q4}
C {lab_pin.sym} 600 2180 0 1 {name=l291 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2180 0 0 {name=MP33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2150 0 1 {name=l292 lab=vddd}
C {lab_pin.sym} 860 2210 0 1 {name=l293 lab=d4}
C {lab_pin.sym} 820 2180 0 0 {name=l294 lab=q4}
C {lab_pin.sym} 860 2180 0 1 {name=l295 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2180 0 0 {name=MP34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2150 0 1 {name=l296 lab=vddd}
C {lab_pin.sym} 1120 2210 0 1 {name=l297 lab=fp4}
C {lab_pin.sym} 1080 2180 0 0 {name=l298 lab=d4}
C {lab_pin.sym} 1120 2180 0 1 {name=l299 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2180 0 0 {name=MP35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2150 0 1 {name=l300 lab=fp4}
C {lab_pin.sym} 1380 2210 0 1 {name=l301 lab=q4}
C {lab_pin.sym} 1340 2180 0 0 {name=l302 lab=p}
C {lab_pin.sym} 1380 2180 0 1 {name=l303 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2180 0 0 {name=MN34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2150 0 1 {name=l304 lab=q4}
C {lab_pin.sym} 1640 2210 0 1 {name=l305 lab=fn4}
C {lab_pin.sym} 1600 2180 0 0 {name=l306 lab=pb}
C {lab_pin.sym} 1640 2180 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2180 0 0 {name=MN35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2150 0 1 {name=l308 lab=fn4}
C {lab_pin.sym} 1900 2210 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1860 2180 0 0 {name=l310 lab=d4}
C {lab_pin.sym} 1900 2180 0 1 {name=l311 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 2180 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2140 2150 0 0 {name=l312 lab=q4}
C {lab_pin.sym} 2140 2210 0 0 {name=l313 lab=vss}
T {latch of d3} 0 2250 0 0 0.3 0.3 {}
T {open during the pulse; minimum clocked feedback holds it through power-down} 0 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2400 0 0 {name=MN36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2370 0 1 {name=l314 lab=x3}
C {lab_pin.sym} 80 2430 0 1 {name=l315 lab=q3}
C {lab_pin.sym} 40 2400 0 0 {name=l316 lab=p}
C {lab_pin.sym} 80 2400 0 1 {name=l317 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=MP36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=l318 lab=x3}
C {lab_pin.sym} 340 2430 0 1 {name=l319 lab=q3}
C {lab_pin.sym} 300 2400 0 0 {name=l320 lab=pb}
C {lab_pin.sym} 340 2400 0 1 {name=l321 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2400 0 0 {name=MN37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l322 lab=d3}
C {lab_pin.sym} 600 2430 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 560 2400 0 0 {name=l324 lab=q3}
C {lab_pin.sym} 600 2400 0 1 {name=l325 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=MP37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l326 lab=vddd}
C {lab_pin.sym} 860 2430 0 1 {name=l327 lab=d3}
C {lab_pin.sym} 820 2400 0 0 {name=l328 lab=q3}
C {lab_pin.sym} 860 2400 0 1 {name=l329 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=MP38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 1 {name=l330 lab=vddd}
C {lab_pin.sym} 1120 2430 0 1 {name=l331 lab=fp3}
C {lab_pin.sym} 1080 2400 0 0 {name=l332 lab=d3}
C {lab_pin.sym} 1120 2400 0 1 {name=l333 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2400 0 0 {name=MP39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2370 0 1 {name=l334 lab=fp3}
C {lab_pin.sym} 1380 2430 0 1 {name=l335 lab=q3}
C {lab_pin.sym} 1340 2400 0 0 {name=l336 lab=p}
C {lab_pin.sym} 1380 2400 0 1 {name=l337 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2400 0 0 {name=MN38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2370 0 1 {name=l338 lab=q3}
C {lab_pin.sym} 1640 2430 0 1 {name=l339 lab=fn3}
C {lab_pin.sym} 1600 2400 0 0 {name=l340 lab=pb}
C {lab_pin.sym} 1640 2400 0 1 {name=l341 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2400 0 0 {name=MN39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2370 0 1 {name=l342 lab=fn3}
C {lab_pin.sym} 1900 2430 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1860 2400 0 0 {name=l344 lab=d3}
C {lab_pin.sym} 1900 2400 0 1 {name=l345 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 2400 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2140 2370 0 0 {name=l346 lab=q3}
C {lab_pin.sym} 2140 2430 0 0 {name=l347 lab=vss}
T {latch of d2} 0 2470 0 0 0.3 0.3 {}
T {open during the pulse; minimum clocked feedback holds it through power-down} 0 2495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2620 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2590 0 1 {name=l348 lab=sr}
C {lab_pin.sym} 80 2650 0 1 {name=l349 lab=q2}
C {lab_pin.sym} 40 2620 0 0 {name=l350 lab=p}
C {lab_pin.sym} 80 2620 0 1 {name=l351 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2620 0 0 {name=MP40 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2590 0 1 {name=l352 lab=sr}
C {lab_pin.sym} 340 2650 0 1 {name=l353 lab=q2}
C {lab_pin.sym} 300 2620 0 0 {name=l354 lab=pb}
C {lab_pin.sym} 340 2620 0 1 {name=l355 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2620 0 0 {name=MN41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2590 0 1 {name=l356 lab=d2}
C {lab_pin.sym} 600 2650 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 560 2620 0 0 {name=l358 lab=q2}
C {lab_pin.sym} 600 2620 0 1 {name=l359 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2620 0 0 {name=MP41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2590 0 1 {name=l360 lab=vddd}
C {lab_pin.sym} 860 2650 0 1 {name=l361 lab=d2}
C {lab_pin.sym} 820 2620 0 0 {name=l362 lab=q2}
C {lab_pin.sym} 860 2620 0 1 {name=l363 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2620 0 0 {name=MP42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2590 0 1 {name=l364 lab=vddd}
C {lab_pin.sym} 1120 2650 0 1 {name=l365 lab=fp2}
C {lab_pin.sym} 1080 2620 0 0 {name=l366 lab=d2}
C {lab_pin.sym} 1120 2620 0 1 {name=l367 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2620 0 0 {name=MP43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2590 0 1 {name=l368 lab=fp2}
C {lab_pin.sym} 1380 2650 0 1 {name=l369 lab=q2}
C {lab_pin.sym} 1340 2620 0 0 {name=l370 lab=p}
C {lab_pin.sym} 1380 2620 0 1 {name=l371 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2620 0 0 {name=MN42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2590 0 1 {name=l372 lab=q2}
C {lab_pin.sym} 1640 2650 0 1 {name=l373 lab=fn2}
C {lab_pin.sym} 1600 2620 0 0 {name=l374 lab=pb}
C {lab_pin.sym} 1640 2620 0 1 {name=l375 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2620 0 0 {name=MN43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2590 0 1 {name=l376 lab=fn2}
C {lab_pin.sym} 1900 2650 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 1860 2620 0 0 {name=l378 lab=d2}
C {lab_pin.sym} 1900 2620 0 1 {name=l379 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 2620 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2140 2590 0 0 {name=l380 lab=q2}
C {lab_pin.sym} 2140 2650 0 0 {name=l381 lab=vss}
T {latch of d1} 0 2690 0 0 0.3 0.3 {}
T {open during the pulse; minimum clocked feedback holds it through power-down} 0 2715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2840 0 0 {name=MN44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2810 0 1 {name=l382 lab=x1}
C {lab_pin.sym} 80 2870 0 1 {name=l383 lab=q1}
C {lab_pin.sym} 40 2840 0 0 {name=l384 lab=p}
C {lab_pin.sym} 80 2840 0 1 {name=l385 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2840 0 0 {name=MP44 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2810 0 1 {name=l386 lab=x1}
C {lab_pin.sym} 340 2870 0 1 {name=l387 lab=q1}
C {lab_pin.sym} 300 2840 0 0 {name=l388 lab=pb}
C {lab_pin.sym} 340 2840 0 1 {name=l389 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2840 0 0 {name=MN45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2810 0 1 {name=l390 lab=d1}
C {lab_pin.sym} 600 2870 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 560 2840 0 0 {name=l392 lab=q1}
C {lab_pin.sym} 600 2840 0 1 {name=l393 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2840 0 0 {name=MP45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2810 0 1 {name=l394 lab=vddd}
C {lab_pin.sym} 860 2870 0 1 {name=l395 lab=d1}
C {lab_pin.sym} 820 2840 0 0 {name=l396 lab=q1}
C {lab_pin.sym} 860 2840 0 1 {name=l397 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2840 0 0 {name=MP46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2810 0 1 {name=l398 lab=vddd}
C {lab_pin.sym} 1120 2870 0 1 {name=l399 lab=fp1}
C {lab_pin.sym} 1080 2840 0 0 {name=l400 lab=d1}
C {lab_pin.sym} 1120 2840 0 1 {name=l401 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2840 0 0 {name=MP47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2810 0 1 {name=l402 lab=fp1}
C {lab_pin.sym} 1380 2870 0 1 {name=l403 lab=q1}
C {lab_pin.sym} 1340 2840 0 0 {name=l404 lab=p}
C {lab_pin.sym} 1380 2840 0 1 {name=l405 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2840 0 0 {name=MN46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2810 0 1 {name=l406 lab=q1}
C {lab_pin.sym} 1640 2870 0 1 {name=l407 lab=fn1}
C {lab_pin.sym} 1600 2840 0 0 {name=l408 lab=pb}
C {lab_pin.sym} 1640 2840 0 1 {name=l409 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2840 0 0 {name=MN47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2810 0 1 {name=l410 lab=fn1}
C {lab_pin.sym} 1900 2870 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 1860 2840 0 0 {name=l412 lab=d1}
C {lab_pin.sym} 1900 2840 0 1 {name=l413 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 2840 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2140 2810 0 0 {name=l414 lab=q1}
C {lab_pin.sym} 2140 2870 0 0 {name=l415 lab=vss}
T {latch of d0} 0 2910 0 0 0.3 0.3 {}
T {open during the pulse; minimum clocked feedback holds it through power-down} 0 2935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3060 0 0 {name=MN48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3030 0 1 {name=l416 lab=x0}
C {lab_pin.sym} 80 3090 0 1 {name=l417 lab=q0}
C {lab_pin.sym} 40 3060 0 0 {name=l418 lab=p}
C {lab_pin.sym} 80 3060 0 1 {name=l419 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3060 0 0 {name=MP48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3030 0 1 {name=l420 lab=x0}
C {lab_pin.sym} 340 3090 0 1 {name=l421 lab=q0}
C {lab_pin.sym} 300 3060 0 0 {name=l422 lab=pb}
C {lab_pin.sym} 340 3060 0 1 {name=l423 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 3060 0 0 {name=MN49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 3030 0 1 {name=l424 lab=d0}
C {lab_pin.sym} 600 3090 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 560 3060 0 0 {name=l426 lab=q0}
C {lab_pin.sym} 600 3060 0 1 {name=l427 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3060 0 0 {name=MP49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3030 0 1 {name=l428 lab=vddd}
C {lab_pin.sym} 860 3090 0 1 {name=l429 lab=d0}
C {lab_pin.sym} 820 3060 0 0 {name=l430 lab=q0}
C {lab_pin.sym} 860 3060 0 1 {name=l431 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3060 0 0 {name=MP50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3030 0 1 {name=l432 lab=vddd}
C {lab_pin.sym} 1120 3090 0 1 {name=l433 lab=fp0}
C {lab_pin.sym} 1080 3060 0 0 {name=l434 lab=d0}
C {lab_pin.sym} 1120 3060 0 1 {name=l435 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3060 0 0 {name=MP51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3030 0 1 {name=l436 lab=fp0}
C {lab_pin.sym} 1380 3090 0 1 {name=l437 lab=q0}
C {lab_pin.sym} 1340 3060 0 0 {name=l438 lab=p}
C {lab_pin.sym} 1380 3060 0 1 {name=l439 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 3060 0 0 {name=MN50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 3030 0 1 {name=l440 lab=q0}
C {lab_pin.sym} 1640 3090 0 1 {name=l441 lab=fn0}
C {lab_pin.sym} 1600 3060 0 0 {name=l442 lab=pb}
C {lab_pin.sym} 1640 3060 0 1 {name=l443 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3060 0 0 {name=MN51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3030 0 1 {name=l444 lab=fn0}
C {lab_pin.sym} 1900 3090 0 1 {name=l445 lab=vss}
C {lab_pin.sym} 1860 3060 0 0 {name=l446 lab=d0}
C {lab_pin.sym} 1900 3060 0 1 {name=l447 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 3060 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2140 3030 0 0 {name=l448 lab=q0}
C {lab_pin.sym} 2140 3090 0 0 {name=l449 lab=vss}
T {Drawn by scripts/draw/enc.py from its gate list. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
