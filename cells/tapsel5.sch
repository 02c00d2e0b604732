v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=t0}
C {ipin.sym} -200 -330 0 0 {name=p2 lab=t1}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=t2}
C {ipin.sym} -200 -390 0 0 {name=p4 lab=t3}
C {ipin.sym} -200 -420 0 0 {name=p5 lab=t4}
C {ipin.sym} -200 -450 0 0 {name=p6 lab=t5}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=t6}
C {ipin.sym} -200 -510 0 0 {name=p8 lab=t7}
C {ipin.sym} -200 -540 0 0 {name=p9 lab=t8}
C {ipin.sym} -200 -570 0 0 {name=p10 lab=t9}
C {ipin.sym} -200 -600 0 0 {name=p11 lab=t10}
C {ipin.sym} -200 -630 0 0 {name=p12 lab=t11}
C {ipin.sym} -200 -660 0 0 {name=p13 lab=t12}
C {ipin.sym} -200 -690 0 0 {name=p14 lab=t13}
C {ipin.sym} -200 -720 0 0 {name=p15 lab=t14}
C {ipin.sym} -200 -750 0 0 {name=p16 lab=t15}
C {ipin.sym} -200 -780 0 0 {name=p17 lab=t16}
C {ipin.sym} -200 -810 0 0 {name=p18 lab=t17}
C {ipin.sym} -200 -840 0 0 {name=p19 lab=t18}
C {ipin.sym} -200 -870 0 0 {name=p20 lab=t19}
C {ipin.sym} -200 -900 0 0 {name=p21 lab=t20}
C {ipin.sym} -200 -930 0 0 {name=p22 lab=t21}
C {ipin.sym} -200 -960 0 0 {name=p23 lab=t22}
C {ipin.sym} -200 -990 0 0 {name=p24 lab=t23}
C {ipin.sym} -200 -1020 0 0 {name=p25 lab=t24}
C {ipin.sym} -200 -1050 0 0 {name=p26 lab=t25}
C {ipin.sym} -200 -1080 0 0 {name=p27 lab=t26}
C {ipin.sym} -200 -1110 0 0 {name=p28 lab=t27}
C {ipin.sym} -200 -1140 0 0 {name=p29 lab=t28}
C {ipin.sym} -200 -1170 0 0 {name=p30 lab=t29}
C {ipin.sym} -200 -1200 0 0 {name=p31 lab=t30}
C {ipin.sym} -200 -1230 0 0 {name=p32 lab=t31}
C {ipin.sym} -200 -1260 0 0 {name=p33 lab=b4}
C {ipin.sym} -200 -1290 0 0 {name=p34 lab=b3}
C {ipin.sym} -200 -1320 0 0 {name=p35 lab=b2}
C {ipin.sym} -200 -1350 0 0 {name=p36 lab=b1}
C {ipin.sym} -200 -1380 0 0 {name=p37 lab=b0}
C {ipin.sym} -200 -1410 0 0 {name=p38 lab=bb4}
C {ipin.sym} -200 -1440 0 0 {name=p39 lab=bb3}
C {ipin.sym} -200 -1470 0 0 {name=p40 lab=bb2}
C {ipin.sym} -200 -1500 0 0 {name=p41 lab=bb1}
C {ipin.sym} -200 -1530 0 0 {name=p42 lab=bb0}
C {opin.sym} -200 -1560 0 0 {name=p43 lab=out}
C {iopin.sym} -200 -1590 0 0 {name=p44 lab=vdd}
C {iopin.sym} -200 -1620 0 0 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=M0_0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 lab=n1_0}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=bb0}
C {lab_pin.sym} 220 -470 0 1 {name=l3 lab=t0}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=vss}
T {NMOS leaves, 6 um, each passes one tap} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -500 0 0 {name=M0_1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -530 0 1 {name=l5 lab=n1_0}
C {lab_pin.sym} 440 -500 0 0 {name=l6 lab=b0}
C {lab_pin.sym} 480 -470 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 480 -500 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -500 0 0 {name=M0_2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -530 0 1 {name=l9 lab=n1_1}
C {lab_pin.sym} 700 -500 0 0 {name=l10 lab=bb0}
C {lab_pin.sym} 740 -470 0 1 {name=l11 lab=t2}
C {lab_pin.sym} 740 -500 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -500 0 0 {name=M0_3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 1 {name=l13 lab=n1_1}
C {lab_pin.sym} 960 -500 0 0 {name=l14 lab=b0}
C {lab_pin.sym} 1000 -470 0 1 {name=l15 lab=t3}
C {lab_pin.sym} 1000 -500 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -500 0 0 {name=M0_4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -530 0 1 {name=l17 lab=n1_2}
C {lab_pin.sym} 1220 -500 0 0 {name=l18 lab=bb0}
C {lab_pin.sym} 1260 -470 0 1 {name=l19 lab=t4}
C {lab_pin.sym} 1260 -500 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=M0_5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l21 lab=n1_2}
C {lab_pin.sym} 1480 -500 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 1520 -470 0 1 {name=l23 lab=t5}
C {lab_pin.sym} 1520 -500 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -500 0 0 {name=M0_6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -530 0 1 {name=l25 lab=n1_3}
C {lab_pin.sym} 1740 -500 0 0 {name=l26 lab=bb0}
C {lab_pin.sym} 1780 -470 0 1 {name=l27 lab=t6}
C {lab_pin.sym} 1780 -500 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -500 0 0 {name=M0_7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -530 0 1 {name=l29 lab=n1_3}
C {lab_pin.sym} 2000 -500 0 0 {name=l30 lab=b0}
C {lab_pin.sym} 2040 -470 0 1 {name=l31 lab=t7}
C {lab_pin.sym} 2040 -500 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -500 0 0 {name=M0_8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -530 0 1 {name=l33 lab=n1_4}
C {lab_pin.sym} 2260 -500 0 0 {name=l34 lab=bb0}
C {lab_pin.sym} 2300 -470 0 1 {name=l35 lab=t8}
C {lab_pin.sym} 2300 -500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -500 0 0 {name=M0_9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -530 0 1 {name=l37 lab=n1_4}
C {lab_pin.sym} 2520 -500 0 0 {name=l38 lab=b0}
C {lab_pin.sym} 2560 -470 0 1 {name=l39 lab=t9}
C {lab_pin.sym} 2560 -500 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -500 0 0 {name=M0_10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 1 {name=l41 lab=n1_5}
C {lab_pin.sym} 2780 -500 0 0 {name=l42 lab=bb0}
C {lab_pin.sym} 2820 -470 0 1 {name=l43 lab=t10}
C {lab_pin.sym} 2820 -500 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -500 0 0 {name=M0_11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -530 0 1 {name=l45 lab=n1_5}
C {lab_pin.sym} 3040 -500 0 0 {name=l46 lab=b0}
C {lab_pin.sym} 3080 -470 0 1 {name=l47 lab=t11}
C {lab_pin.sym} 3080 -500 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -500 0 0 {name=M0_12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -530 0 1 {name=l49 lab=n1_6}
C {lab_pin.sym} 3300 -500 0 0 {name=l50 lab=bb0}
C {lab_pin.sym} 3340 -470 0 1 {name=l51 lab=t12}
C {lab_pin.sym} 3340 -500 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -500 0 0 {name=M0_13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 -530 0 1 {name=l53 lab=n1_6}
C {lab_pin.sym} 3560 -500 0 0 {name=l54 lab=b0}
C {lab_pin.sym} 3600 -470 0 1 {name=l55 lab=t13}
C {lab_pin.sym} 3600 -500 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -500 0 0 {name=M0_14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -530 0 1 {name=l57 lab=n1_7}
C {lab_pin.sym} 3820 -500 0 0 {name=l58 lab=bb0}
C {lab_pin.sym} 3860 -470 0 1 {name=l59 lab=t14}
C {lab_pin.sym} 3860 -500 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -500 0 0 {name=M0_15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -530 0 1 {name=l61 lab=n1_7}
C {lab_pin.sym} 4080 -500 0 0 {name=l62 lab=b0}
C {lab_pin.sym} 4120 -470 0 1 {name=l63 lab=t15}
C {lab_pin.sym} 4120 -500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=M0_16 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l65 lab=n1_8}
C {lab_pin.sym} 180 -700 0 0 {name=l66 lab=bb0}
C {lab_pin.sym} 220 -670 0 1 {name=l67 lab=t16}
C {lab_pin.sym} 220 -700 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -700 0 0 {name=M0_17 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -730 0 1 {name=l69 lab=n1_8}
C {lab_pin.sym} 440 -700 0 0 {name=l70 lab=b0}
C {lab_pin.sym} 480 -670 0 1 {name=l71 lab=t17}
C {lab_pin.sym} 480 -700 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -700 0 0 {name=M0_18 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -730 0 1 {name=l73 lab=n1_9}
C {lab_pin.sym} 700 -700 0 0 {name=l74 lab=bb0}
C {lab_pin.sym} 740 -670 0 1 {name=l75 lab=t18}
C {lab_pin.sym} 740 -700 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -700 0 0 {name=M0_19 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -730 0 1 {name=l77 lab=n1_9}
C {lab_pin.sym} 960 -700 0 0 {name=l78 lab=b0}
C {lab_pin.sym} 1000 -670 0 1 {name=l79 lab=t19}
C {lab_pin.sym} 1000 -700 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -700 0 0 {name=M0_20 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -730 0 1 {name=l81 lab=n1_10}
C {lab_pin.sym} 1220 -700 0 0 {name=l82 lab=bb0}
C {lab_pin.sym} 1260 -670 0 1 {name=l83 lab=t20}
C {lab_pin.sym} 1260 -700 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=M0_21 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l85 lab=n1_10}
C {lab_pin.sym} 1480 -700 0 0 {name=l86 lab=b0}
C {lab_pin.sym} 1520 -670 0 1 {name=l87 lab=t21}
C {lab_pin.sym} 1520 -700 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -700 0 0 {name=M0_22 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -730 0 1 {name=l89 lab=n1_11}
C {lab_pin.sym} 1740 -700 0 0 {name=l90 lab=bb0}
C {lab_pin.sym} 1780 -670 0 1 {name=l91 lab=t22}
C {lab_pin.sym} 1780 -700 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -700 0 0 {name=M0_23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -730 0 1 {name=l93 lab=n1_11}
C {lab_pin.sym} 2000 -700 0 0 {name=l94 lab=b0}
C {lab_pin.sym} 2040 -670 0 1 {name=l95 lab=t23}
C {lab_pin.sym} 2040 -700 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -700 0 0 {name=M0_24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -730 0 1 {name=l97 lab=n1_12}
C {lab_pin.sym} 2260 -700 0 0 {name=l98 lab=bb0}
C {lab_pin.sym} 2300 -670 0 1 {name=l99 lab=t24}
C {lab_pin.sym} 2300 -700 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -700 0 0 {name=M0_25 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -730 0 1 {name=l101 lab=n1_12}
C {lab_pin.sym} 2520 -700 0 0 {name=l102 lab=b0}
C {lab_pin.sym} 2560 -670 0 1 {name=l103 lab=t25}
C {lab_pin.sym} 2560 -700 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -700 0 0 {name=M0_26 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -730 0 1 {name=l105 lab=n1_13}
C {lab_pin.sym} 2780 -700 0 0 {name=l106 lab=bb0}
C {lab_pin.sym} 2820 -670 0 1 {name=l107 lab=t26}
C {lab_pin.sym} 2820 -700 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -700 0 0 {name=M0_27 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -730 0 1 {name=l109 lab=n1_13}
C {lab_pin.sym} 3040 -700 0 0 {name=l110 lab=b0}
C {lab_pin.sym} 3080 -670 0 1 {name=l111 lab=t27}
C {lab_pin.sym} 3080 -700 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -700 0 0 {name=M0_28 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -730 0 1 {name=l113 lab=n1_14}
C {lab_pin.sym} 3300 -700 0 0 {name=l114 lab=bb0}
C {lab_pin.sym} 3340 -670 0 1 {name=l115 lab=t28}
C {lab_pin.sym} 3340 -700 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -700 0 0 {name=M0_29 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 -730 0 1 {name=l117 lab=n1_14}
C {lab_pin.sym} 3560 -700 0 0 {name=l118 lab=b0}
C {lab_pin.sym} 3600 -670 0 1 {name=l119 lab=t29}
C {lab_pin.sym} 3600 -700 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -700 0 0 {name=M0_30 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -730 0 1 {name=l121 lab=n1_15}
C {lab_pin.sym} 3820 -700 0 0 {name=l122 lab=bb0}
C {lab_pin.sym} 3860 -670 0 1 {name=l123 lab=t30}
C {lab_pin.sym} 3860 -700 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -700 0 0 {name=M0_31 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -730 0 1 {name=l125 lab=n1_15}
C {lab_pin.sym} 4080 -700 0 0 {name=l126 lab=b0}
C {lab_pin.sym} 4120 -670 0 1 {name=l127 lab=t31}
C {lab_pin.sym} 4120 -700 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=M1_0 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l129 lab=n2_0}
C {lab_pin.sym} 180 -900 0 0 {name=l130 lab=bb1}
C {lab_pin.sym} 220 -870 0 1 {name=l131 lab=n1_0}
C {lab_pin.sym} 220 -900 0 1 {name=l132 lab=vss}
T {12 um from here on, because every code passes through these four levels and the top taps near 0.46 vdd leave them little overdrive at ss and 0 C} 240 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -900 0 0 {name=M1_1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -930 0 1 {name=l133 lab=n2_0}
C {lab_pin.sym} 440 -900 0 0 {name=l134 lab=b1}
C {lab_pin.sym} 480 -870 0 1 {name=l135 lab=n1_1}
C {lab_pin.sym} 480 -900 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -900 0 0 {name=M1_2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -930 0 1 {name=l137 lab=n2_1}
C {lab_pin.sym} 700 -900 0 0 {name=l138 lab=bb1}
C {lab_pin.sym} 740 -870 0 1 {name=l139 lab=n1_2}
C {lab_pin.sym} 740 -900 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -900 0 0 {name=M1_3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -930 0 1 {name=l141 lab=n2_1}
C {lab_pin.sym} 960 -900 0 0 {name=l142 lab=b1}
C {lab_pin.sym} 1000 -870 0 1 {name=l143 lab=n1_3}
C {lab_pin.sym} 1000 -900 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -900 0 0 {name=M1_4 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -930 0 1 {name=l145 lab=n2_2}
C {lab_pin.sym} 1220 -900 0 0 {name=l146 lab=bb1}
C {lab_pin.sym} 1260 -870 0 1 {name=l147 lab=n1_4}
C {lab_pin.sym} 1260 -900 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -900 0 0 {name=M1_5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 1 {name=l149 lab=n2_2}
C {lab_pin.sym} 1480 -900 0 0 {name=l150 lab=b1}
C {lab_pin.sym} 1520 -870 0 1 {name=l151 lab=n1_5}
C {lab_pin.sym} 1520 -900 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -900 0 0 {name=M1_6 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -930 0 1 {name=l153 lab=n2_3}
C {lab_pin.sym} 1740 -900 0 0 {name=l154 lab=bb1}
C {lab_pin.sym} 1780 -870 0 1 {name=l155 lab=n1_6}
C {lab_pin.sym} 1780 -900 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -900 0 0 {name=M1_7 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -930 0 1 {name=l157 lab=n2_3}
C {lab_pin.sym} 2000 -900 0 0 {name=l158 lab=b1}
C {lab_pin.sym} 2040 -870 0 1 {name=l159 lab=n1_7}
C {lab_pin.sym} 2040 -900 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -900 0 0 {name=M1_8 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -930 0 1 {name=l161 lab=n2_4}
C {lab_pin.sym} 2260 -900 0 0 {name=l162 lab=bb1}
C {lab_pin.sym} 2300 -870 0 1 {name=l163 lab=n1_8}
C {lab_pin.sym} 2300 -900 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -900 0 0 {name=M1_9 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -930 0 1 {name=l165 lab=n2_4}
C {lab_pin.sym} 2520 -900 0 0 {name=l166 lab=b1}
C {lab_pin.sym} 2560 -870 0 1 {name=l167 lab=n1_9}
C {lab_pin.sym} 2560 -900 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -900 0 0 {name=M1_10 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -930 0 1 {name=l169 lab=n2_5}
C {lab_pin.sym} 2780 -900 0 0 {name=l170 lab=bb1}
C {lab_pin.sym} 2820 -870 0 1 {name=l171 lab=n1_10}
C {lab_pin.sym} 2820 -900 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -900 0 0 {name=M1_11 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -930 0 1 {name=l173 lab=n2_5}
C {lab_pin.sym} 3040 -900 0 0 {name=l174 lab=b1}
C {lab_pin.sym} 3080 -870 0 1 {name=l175 lab=n1_11}
C {lab_pin.sym} 3080 -900 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -900 0 0 {name=M1_12 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -930 0 1 {name=l177 lab=n2_6}
C {lab_pin.sym} 3300 -900 0 0 {name=l178 lab=bb1}
C {lab_pin.sym} 3340 -870 0 1 {name=l179 lab=n1_12}
C {lab_pin.sym} 3340 -900 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -900 0 0 {name=M1_13 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 -930 0 1 {name=l181 lab=n2_6}
C {lab_pin.sym} 3560 -900 0 0 {name=l182 lab=b1}
C {lab_pin.sym} 3600 -870 0 1 {name=l183 lab=n1_13}
C {lab_pin.sym} 3600 -900 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -900 0 0 {name=M1_14 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -930 0 1 {name=l185 lab=n2_7}
C {lab_pin.sym} 3820 -900 0 0 {name=l186 lab=bb1}
C {lab_pin.sym} 3860 -870 0 1 {name=l187 lab=n1_14}
C {lab_pin.sym} 3860 -900 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -900 0 0 {name=M1_15 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -930 0 1 {name=l189 lab=n2_7}
C {lab_pin.sym} 4080 -900 0 0 {name=l190 lab=b1}
C {lab_pin.sym} 4120 -870 0 1 {name=l191 lab=n1_15}
C {lab_pin.sym} 4120 -900 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1100 0 0 {name=M2_0 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l193 lab=n3_0}
C {lab_pin.sym} 180 -1100 0 0 {name=l194 lab=bb2}
C {lab_pin.sym} 220 -1070 0 1 {name=l195 lab=n2_0}
C {lab_pin.sym} 220 -1100 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -1100 0 0 {name=M2_1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -1130 0 1 {name=l197 lab=n3_0}
C {lab_pin.sym} 440 -1100 0 0 {name=l198 lab=b2}
C {lab_pin.sym} 480 -1070 0 1 {name=l199 lab=n2_1}
C {lab_pin.sym} 480 -1100 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1100 0 0 {name=M2_2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1130 0 1 {name=l201 lab=n3_1}
C {lab_pin.sym} 700 -1100 0 0 {name=l202 lab=bb2}
C {lab_pin.sym} 740 -1070 0 1 {name=l203 lab=n2_2}
C {lab_pin.sym} 740 -1100 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -1100 0 0 {name=M2_3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -1130 0 1 {name=l205 lab=n3_1}
C {lab_pin.sym} 960 -1100 0 0 {name=l206 lab=b2}
C {lab_pin.sym} 1000 -1070 0 1 {name=l207 lab=n2_3}
C {lab_pin.sym} 1000 -1100 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -1100 0 0 {name=M2_4 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -1130 0 1 {name=l209 lab=n3_2}
C {lab_pin.sym} 1220 -1100 0 0 {name=l210 lab=bb2}
C {lab_pin.sym} 1260 -1070 0 1 {name=l211 lab=n2_4}
C {lab_pin.sym} 1260 -1100 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1100 0 0 {name=M2_5 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1130 0 1 {name=l213 lab=n3_2}
C {lab_pin.sym} 1480 -1100 0 0 {name=l214 lab=b2}
C {lab_pin.sym} 1520 -1070 0 1 {name=l215 lab=n2_5}
C {lab_pin.sym} 1520 -1100 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -1100 0 0 {name=M2_6 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -1130 0 1 {name=l217 lab=n3_3}
C {lab_pin.sym} 1740 -1100 0 0 {name=l218 lab=bb2}
C {lab_pin.sym} 1780 -1070 0 1 {name=l219 lab=n2_6}
C {lab_pin.sym} 1780 -1100 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -1100 0 0 {name=M2_7 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -1130 0 1 {name=l221 lab=n3_3}
C {lab_pin.sym} 2000 -1100 0 0 {name=l222 lab=b2}
C {lab_pin.sym} 2040 -1070 0 1 {name=l223 lab=n2_7}
C {lab_pin.sym} 2040 -1100 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -1100 0 0 {name=M3_0 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -1130 0 1 {name=l225 lab=n4_0}
C {lab_pin.sym} 2260 -1100 0 0 {name=l226 lab=bb3}
C {lab_pin.sym} 2300 -1070 0 1 {name=l227 lab=n3_0}
C {lab_pin.sym} 2300 -1100 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -1100 0 0 {name=M3_1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -1130 0 1 {name=l229 lab=n4_0}
C {lab_pin.sym} 2520 -1100 0 0 {name=l230 lab=b3}
C {lab_pin.sym} 2560 -1070 0 1 {name=l231 lab=n3_1}
C {lab_pin.sym} 2560 -1100 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -1100 0 0 {name=M3_2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -1130 0 1 {name=l233 lab=n4_1}
C {lab_pin.sym} 2780 -1100 0 0 {name=l234 lab=bb3}
C {lab_pin.sym} 2820 -1070 0 1 {name=l235 lab=n3_2}
C {lab_pin.sym} 2820 -1100 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -1100 0 0 {name=M3_3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -1130 0 1 {name=l237 lab=n4_1}
C {lab_pin.sym} 3040 -1100 0 0 {name=l238 lab=b3}
C {lab_pin.sym} 3080 -1070 0 1 {name=l239 lab=n3_3}
C {lab_pin.sym} 3080 -1100 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -1100 0 0 {name=M4_0 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -1130 0 1 {name=l241 lab=out}
C {lab_pin.sym} 3300 -1100 0 0 {name=l242 lab=bb4}
C {lab_pin.sym} 3340 -1070 0 1 {name=l243 lab=n4_0}
C {lab_pin.sym} 3340 -1100 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -1100 0 0 {name=M4_1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 -1130 0 1 {name=l245 lab=out}
C {lab_pin.sym} 3560 -1100 0 0 {name=l246 lab=b4}
C {lab_pin.sym} 3600 -1070 0 1 {name=l247 lab=n4_1}
C {lab_pin.sym} 3600 -1100 0 1 {name=l248 lab=vss}
T {Drawn by scripts/draw/tapsel5.py. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
