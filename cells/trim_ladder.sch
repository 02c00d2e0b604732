v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=pd}
C {opin.sym} -200 -390 0 0 {name=p4 lab=t0}
C {opin.sym} -200 -420 0 0 {name=p5 lab=t1}
C {opin.sym} -200 -450 0 0 {name=p6 lab=t2}
C {opin.sym} -200 -480 0 0 {name=p7 lab=t3}
C {opin.sym} -200 -510 0 0 {name=p8 lab=t4}
C {opin.sym} -200 -540 0 0 {name=p9 lab=t5}
C {opin.sym} -200 -570 0 0 {name=p10 lab=t6}
C {opin.sym} -200 -600 0 0 {name=p11 lab=t7}
C {opin.sym} -200 -630 0 0 {name=p12 lab=t8}
C {opin.sym} -200 -660 0 0 {name=p13 lab=t9}
C {opin.sym} -200 -690 0 0 {name=p14 lab=t10}
C {opin.sym} -200 -720 0 0 {name=p15 lab=t11}
C {opin.sym} -200 -750 0 0 {name=p16 lab=t12}
C {opin.sym} -200 -780 0 0 {name=p17 lab=t13}
C {opin.sym} -200 -810 0 0 {name=p18 lab=t14}
C {opin.sym} -200 -840 0 0 {name=p19 lab=t15}
C {opin.sym} -200 -870 0 0 {name=p20 lab=t16}
C {opin.sym} -200 -900 0 0 {name=p21 lab=t17}
C {opin.sym} -200 -930 0 0 {name=p22 lab=t18}
C {opin.sym} -200 -960 0 0 {name=p23 lab=t19}
C {opin.sym} -200 -990 0 0 {name=p24 lab=t20}
C {opin.sym} -200 -1020 0 0 {name=p25 lab=t21}
C {opin.sym} -200 -1050 0 0 {name=p26 lab=t22}
C {opin.sym} -200 -1080 0 0 {name=p27 lab=t23}
C {opin.sym} -200 -1110 0 0 {name=p28 lab=t24}
C {opin.sym} -200 -1140 0 0 {name=p29 lab=t25}
C {opin.sym} -200 -1170 0 0 {name=p30 lab=t26}
C {opin.sym} -200 -1200 0 0 {name=p31 lab=t27}
C {opin.sym} -200 -1230 0 0 {name=p32 lab=t28}
C {opin.sym} -200 -1260 0 0 {name=p33 lab=t29}
C {opin.sym} -200 -1290 0 0 {name=p34 lab=t30}
C {opin.sym} -200 -1320 0 0 {name=p35 lab=t31}
C {opin.sym} -200 -1350 0 0 {name=p36 lab=rt}
C {opin.sym} -200 -1380 0 0 {name=p37 lab=rc}
C {opin.sym} -200 -1410 0 0 {name=p38 lab=rch}
C {opin.sym} -200 -1440 0 0 {name=p39 lab=rcl}
C {opin.sym} -200 -1470 0 0 {name=p40 lab=rf}
C {opin.sym} -200 -1500 0 0 {name=p41 lab=rfh}
C {opin.sym} -200 -1530 0 0 {name=p42 lab=rfl}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPD l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 220 -470 0 1 {name=l3 lab=top}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=vdd}
T {power-down switch, 24 um so that the reference taps sag by less than 5 mV at ss and 1.08 V} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 -500 0 0 {name=CWTOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 -530 0 0 {name=l5 lab=top}
C {lab_pin.sym} 460 -470 0 0 {name=l6 lab=vss}
T {wire} 500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -500 0 0 {name=RR0 w=1u l=14.752u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -530 0 0 {name=l7 lab=top}
C {lab_pin.sym} 720 -470 0 0 {name=l8 lab=rch}
T {reference taps, fractions of vdd like the full scale} 760 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -500 0 0 {name=RR1 w=4u l=3.028u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -530 0 0 {name=l9 lab=rch}
C {lab_pin.sym} 980 -470 0 0 {name=l10 lab=rfh}
C {sg13g2_pr/rppd.sym} 1240 -500 0 0 {name=RR2 w=10u l=3.940u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -530 0 0 {name=l11 lab=rfh}
C {lab_pin.sym} 1240 -470 0 0 {name=l12 lab=rf}
C {sg13g2_pr/rppd.sym} 1500 -500 0 0 {name=RR3 w=10u l=3.940u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -530 0 0 {name=l13 lab=rf}
C {lab_pin.sym} 1500 -470 0 0 {name=l14 lab=rfl}
C {sg13g2_pr/rppd.sym} 1760 -500 0 0 {name=RR4 w=4u l=3.905u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -530 0 0 {name=l15 lab=rfl}
C {lab_pin.sym} 1760 -470 0 0 {name=l16 lab=rc}
C {sg13g2_pr/rppd.sym} 2020 -500 0 0 {name=RR5 w=4u l=7.553u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -530 0 0 {name=l17 lab=rc}
C {lab_pin.sym} 2020 -470 0 0 {name=l18 lab=rt}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=RR6 w=4u l=2.747u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -730 0 0 {name=l19 lab=rt}
C {lab_pin.sym} 200 -670 0 0 {name=l20 lab=rcl}
C {sg13g2_pr/rppd.sym} 460 -700 0 0 {name=RR7 w=1u l=38.359u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -730 0 0 {name=l21 lab=rcl}
C {lab_pin.sym} 460 -670 0 0 {name=l22 lab=rbot}
T {lowest segment in two pieces, as when tref was tapped here, which keeps the mismatch draws} 500 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -700 0 0 {name=RR8 w=1u l=28.354u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -730 0 0 {name=l23 lab=rbot}
C {lab_pin.sym} 720 -670 0 0 {name=l24 lab=vss}
T {about 50 uA} 760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 -700 0 0 {name=Crch model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 980 -730 0 0 {name=l25 lab=rch}
C {lab_pin.sym} 980 -670 0 0 {name=l26 lab=vss}
T {97 fF against comparator kickback} 1020 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 -700 0 0 {name=Crfh model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -730 0 0 {name=l27 lab=rfh}
C {lab_pin.sym} 1240 -670 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -700 0 0 {name=Crf model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l29 lab=rf}
C {lab_pin.sym} 1500 -670 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 -700 0 0 {name=Crfl model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -730 0 0 {name=l31 lab=rfl}
C {lab_pin.sym} 1760 -670 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 -700 0 0 {name=Crc model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l33 lab=rc}
C {lab_pin.sym} 2020 -670 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -900 0 0 {name=Crt model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -930 0 0 {name=l35 lab=rt}
C {lab_pin.sym} 200 -870 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 -900 0 0 {name=Crcl model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -930 0 0 {name=l37 lab=rcl}
C {lab_pin.sym} 460 -870 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -900 0 0 {name=MPT l=0.13u w=96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -930 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 700 -900 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 740 -870 0 1 {name=l41 lab=ttop}
C {lab_pin.sym} 740 -900 0 1 {name=l42 lab=vdd}
T {own string without capacitors, so the hold charge of a code step settles within one reset; 32 um a copy} 760 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 -900 0 0 {name=CWTTOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 -930 0 0 {name=l43 lab=ttop}
C {lab_pin.sym} 980 -870 0 0 {name=l44 lab=vss}
T {wire} 1020 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -900 0 0 {name=RT0 w=1u l=16.417u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1240 -930 0 0 {name=l45 lab=ttop}
C {lab_pin.sym} 1240 -870 0 0 {name=l46 lab=t31}
T {8 kOhm a copy, 2.7 kOhm and 450 uA in all, for taps of about 0.7 kOhm} 1280 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -900 0 0 {name=RT1 w=10u l=1.854u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1500 -930 0 0 {name=l47 lab=t31}
C {lab_pin.sym} 1500 -870 0 0 {name=l48 lab=t30}
T {tap spacing follows the measured trim slope for even steps} 1540 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 -900 0 0 {name=RT2 w=10u l=1.823u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1760 -930 0 0 {name=l49 lab=t30}
C {lab_pin.sym} 1760 -870 0 0 {name=l50 lab=t29}
C {sg13g2_pr/rppd.sym} 2020 -900 0 0 {name=RT3 w=10u l=1.885u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 2020 -930 0 0 {name=l51 lab=t29}
C {lab_pin.sym} 2020 -870 0 0 {name=l52 lab=t28}
C {sg13g2_pr/rppd.sym} 200 -1100 0 0 {name=RT4 w=10u l=1.885u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 -1130 0 0 {name=l53 lab=t28}
C {lab_pin.sym} 200 -1070 0 0 {name=l54 lab=t27}
C {sg13g2_pr/rppd.sym} 460 -1100 0 0 {name=RT5 w=10u l=2.038u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 460 -1130 0 0 {name=l55 lab=t27}
C {lab_pin.sym} 460 -1070 0 0 {name=l56 lab=t26}
C {sg13g2_pr/rppd.sym} 720 -1100 0 0 {name=RT6 w=10u l=2.162u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 720 -1130 0 0 {name=l57 lab=t26}
C {lab_pin.sym} 720 -1070 0 0 {name=l58 lab=t25}
C {sg13g2_pr/rppd.sym} 980 -1100 0 0 {name=RT7 w=10u l=2.131u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 980 -1130 0 0 {name=l59 lab=t25}
C {lab_pin.sym} 980 -1070 0 0 {name=l60 lab=t24}
C {sg13g2_pr/rppd.sym} 1240 -1100 0 0 {name=RT8 w=10u l=2.162u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1240 -1130 0 0 {name=l61 lab=t24}
C {lab_pin.sym} 1240 -1070 0 0 {name=l62 lab=t23}
C {sg13g2_pr/rppd.sym} 1500 -1100 0 0 {name=RT9 w=10u l=2.254u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1500 -1130 0 0 {name=l63 lab=t23}
C {lab_pin.sym} 1500 -1070 0 0 {name=l64 lab=t22}
C {sg13g2_pr/rppd.sym} 1760 -1100 0 0 {name=RT10 w=10u l=2.315u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1760 -1130 0 0 {name=l65 lab=t22}
C {lab_pin.sym} 1760 -1070 0 0 {name=l66 lab=t21}
C {sg13g2_pr/rppd.sym} 2020 -1100 0 0 {name=RT11 w=10u l=2.408u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 2020 -1130 0 0 {name=l67 lab=t21}
C {lab_pin.sym} 2020 -1070 0 0 {name=l68 lab=t20}
C {sg13g2_pr/rppd.sym} 200 -1300 0 0 {name=RT12 w=10u l=2.531u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 -1330 0 0 {name=l69 lab=t20}
C {lab_pin.sym} 200 -1270 0 0 {name=l70 lab=t19}
C {sg13g2_pr/rppd.sym} 460 -1300 0 0 {name=RT13 w=10u l=2.592u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 460 -1330 0 0 {name=l71 lab=t19}
C {lab_pin.sym} 460 -1270 0 0 {name=l72 lab=t18}
C {sg13g2_pr/rppd.sym} 720 -1300 0 0 {name=RT14 w=10u l=2.777u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 720 -1330 0 0 {name=l73 lab=t18}
C {lab_pin.sym} 720 -1270 0 0 {name=l74 lab=t17}
C {sg13g2_pr/rppd.sym} 980 -1300 0 0 {name=RT15 w=10u l=2.808u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 980 -1330 0 0 {name=l75 lab=t17}
C {lab_pin.sym} 980 -1270 0 0 {name=l76 lab=t16}
C {sg13g2_pr/rppd.sym} 1240 -1300 0 0 {name=RT16 w=10u l=2.346u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1240 -1330 0 0 {name=l77 lab=t16}
C {lab_pin.sym} 1240 -1270 0 0 {name=l78 lab=t15}
C {sg13g2_pr/rppd.sym} 1500 -1300 0 0 {name=RT17 w=10u l=2.377u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1500 -1330 0 0 {name=l79 lab=t15}
C {lab_pin.sym} 1500 -1270 0 0 {name=l80 lab=t14}
C {sg13g2_pr/rppd.sym} 1760 -1300 0 0 {name=RT18 w=10u l=2.592u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1760 -1330 0 0 {name=l81 lab=t14}
C {lab_pin.sym} 1760 -1270 0 0 {name=l82 lab=t13}
C {sg13g2_pr/rppd.sym} 2020 -1300 0 0 {name=RT19 w=10u l=2.623u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 2020 -1330 0 0 {name=l83 lab=t13}
C {lab_pin.sym} 2020 -1270 0 0 {name=l84 lab=t12}
C {sg13g2_pr/rppd.sym} 200 -1500 0 0 {name=RT20 w=10u l=2.900u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 -1530 0 0 {name=l85 lab=t12}
C {lab_pin.sym} 200 -1470 0 0 {name=l86 lab=t11}
C {sg13g2_pr/rppd.sym} 460 -1500 0 0 {name=RT21 w=10u l=2.962u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 460 -1530 0 0 {name=l87 lab=t11}
C {lab_pin.sym} 460 -1470 0 0 {name=l88 lab=t10}
C {sg13g2_pr/rppd.sym} 720 -1500 0 0 {name=RT22 w=10u l=3.146u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 720 -1530 0 0 {name=l89 lab=t10}
C {lab_pin.sym} 720 -1470 0 0 {name=l90 lab=t9}
C {sg13g2_pr/rppd.sym} 980 -1500 0 0 {name=RT23 w=10u l=3.269u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 980 -1530 0 0 {name=l91 lab=t9}
C {lab_pin.sym} 980 -1470 0 0 {name=l92 lab=t8}
C {sg13g2_pr/rppd.sym} 1240 -1500 0 0 {name=RT24 w=10u l=3.392u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1240 -1530 0 0 {name=l93 lab=t8}
C {lab_pin.sym} 1240 -1470 0 0 {name=l94 lab=t7}
C {sg13g2_pr/rppd.sym} 1500 -1500 0 0 {name=RT25 w=10u l=3.638u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1500 -1530 0 0 {name=l95 lab=t7}
C {lab_pin.sym} 1500 -1470 0 0 {name=l96 lab=t6}
C {sg13g2_pr/rppd.sym} 1760 -1500 0 0 {name=RT26 w=10u l=3.762u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1760 -1530 0 0 {name=l97 lab=t6}
C {lab_pin.sym} 1760 -1470 0 0 {name=l98 lab=t5}
C {sg13g2_pr/rppd.sym} 2020 -1500 0 0 {name=RT27 w=4u l=1.946u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 2020 -1530 0 0 {name=l99 lab=t5}
C {lab_pin.sym} 2020 -1470 0 0 {name=l100 lab=t4}
C {sg13g2_pr/rppd.sym} 200 -1700 0 0 {name=RT28 w=4u l=1.983u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 -1730 0 0 {name=l101 lab=t4}
C {lab_pin.sym} 200 -1670 0 0 {name=l102 lab=t3}
C {sg13g2_pr/rppd.sym} 460 -1700 0 0 {name=RT29 w=4u l=2.106u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 460 -1730 0 0 {name=l103 lab=t3}
C {lab_pin.sym} 460 -1670 0 0 {name=l104 lab=t2}
C {sg13g2_pr/rppd.sym} 720 -1700 0 0 {name=RT30 w=4u l=2.242u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 720 -1730 0 0 {name=l105 lab=t2}
C {lab_pin.sym} 720 -1670 0 0 {name=l106 lab=t1}
C {sg13g2_pr/rppd.sym} 980 -1700 0 0 {name=RT31 w=4u l=3.103u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 980 -1730 0 0 {name=l107 lab=t1}
C {lab_pin.sym} 980 -1670 0 0 {name=l108 lab=t0}
C {sg13g2_pr/rppd.sym} 1240 -1700 0 0 {name=RT32 w=2u l=6.808u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1240 -1730 0 0 {name=l109 lab=t0}
C {lab_pin.sym} 1240 -1670 0 0 {name=l110 lab=vss}
T {lowest trim tap, 0.115 vdd, low enough for 40 mV at ff_hot} 1280 -1660 0 0 0.2 0.2 {}
T {Drawn by scripts/draw/trim_ladder.py. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
