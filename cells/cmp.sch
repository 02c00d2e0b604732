v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -330 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=refp}
C {ipin.sym} -200 -390 0 0 {name=p4 lab=refn}
C {ipin.sym} -200 -420 0 0 {name=p5 lab=trim}
C {ipin.sym} -200 -450 0 0 {name=p6 lab=tref}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=clk}
C {opin.sym} -200 -510 0 0 {name=p8 lab=dp}
C {opin.sym} -200 -540 0 0 {name=p9 lab=dn}
C {iopin.sym} -200 -570 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 -600 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MT l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 -470 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=vss}
T {tail, wide so x falls fast at ss and 85 C} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -500 0 0 {name=MIP l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 740 -500 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 780 -470 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 780 -500 0 1 {name=l8 lab=vss}
T {1.5 um2 per device, short for signal gain over the latch pair, about 4 mV of offset sigma with the reference pair} 800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -500 0 0 {name=MIN l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 1300 -500 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1340 -470 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1340 -500 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -500 0 0 {name=MRP l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 1860 -500 0 0 {name=l14 lab=refp}
C {lab_pin.sym} 1900 -470 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1900 -500 0 1 {name=l16 lab=vss}
T {reference pair, same size, gates on ladder taps} 1920 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MRN l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 180 -700 0 0 {name=l18 lab=refn}
C {lab_pin.sym} 220 -670 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 220 -700 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -700 0 0 {name=MLN l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -730 0 1 {name=l21 lab=on}
C {lab_pin.sym} 740 -700 0 0 {name=l22 lab=op}
C {lab_pin.sym} 780 -670 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 780 -700 0 1 {name=l24 lab=vss}
T {NMOS latch, 3 um2, whose offset the input pair divides only about twofold, so it sets most of the 8 mV sigma} 800 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -700 0 0 {name=MLP l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -730 0 1 {name=l25 lab=op}
C {lab_pin.sym} 1300 -700 0 0 {name=l26 lab=on}
C {lab_pin.sym} 1340 -670 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 1340 -700 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -700 0 0 {name=MUN l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -730 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1860 -700 0 0 {name=l30 lab=op}
C {lab_pin.sym} 1900 -670 0 1 {name=l31 lab=on}
C {lab_pin.sym} 1900 -700 0 1 {name=l32 lab=vdd}
T {PMOS latch, short and strong, so the outputs regenerate from about 0.6 V instead of settling there} 1920 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=MUP l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 -900 0 0 {name=l34 lab=on}
C {lab_pin.sym} 220 -870 0 1 {name=l35 lab=op}
C {lab_pin.sym} 220 -900 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -900 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -930 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 740 -900 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 780 -870 0 1 {name=l39 lab=on}
C {lab_pin.sym} 780 -900 0 1 {name=l40 lab=vdd}
T {output reset, fast so the loads see the whole swing return before refresh} 800 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -900 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -930 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1300 -900 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1340 -870 0 1 {name=l43 lab=op}
C {lab_pin.sym} 1340 -900 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -900 0 0 {name=MSXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -930 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1860 -900 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1900 -870 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 1900 -900 0 1 {name=l48 lab=vdd}
T {integration node reset, short and 0.5 um wide, so xn and its 20 fF of wiring are within 2 mV of vdd after the 2.2 ns reset at ss and 0 C} 1920 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MSXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 -1100 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 220 -1070 0 1 {name=l51 lab=xp}
C {lab_pin.sym} 220 -1100 0 1 {name=l52 lab=vdd}
T {same as MSXN, because any gap left between xn and xp at the strobe moves the trip point towards the last decision} 240 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1100 0 0 {name=MCT l=0.5u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -1130 0 1 {name=l53 lab=op}
C {lab_pin.sym} 740 -1100 0 0 {name=l54 lab=gt}
C {lab_pin.sym} 780 -1070 0 1 {name=l55 lab=op}
C {lab_pin.sym} 780 -1100 0 1 {name=l56 lab=vdd}
T {trim load, 3.2 um2 for plus or minus 65 mV over the taps} 800 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -1100 0 0 {name=MCR l=0.5u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -1130 0 1 {name=l57 lab=on}
C {lab_pin.sym} 1300 -1100 0 0 {name=l58 lab=gr}
C {lab_pin.sym} 1340 -1070 0 1 {name=l59 lab=on}
C {lab_pin.sym} 1340 -1100 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -1100 0 0 {name=MWT l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -1130 0 1 {name=l61 lab=gt}
C {lab_pin.sym} 1860 -1100 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1900 -1070 0 1 {name=l63 lab=trim}
C {lab_pin.sym} 1900 -1100 0 1 {name=l64 lab=vss}
T {refresh switch, off through the whole decision, 6 um because it passes taps up to 0.46 vdd} 1920 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1300 0 0 {name=MWR l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1330 0 1 {name=l65 lab=gr}
C {lab_pin.sym} 180 -1300 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 220 -1270 0 1 {name=l67 lab=tref}
C {lab_pin.sym} 220 -1300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -1300 0 0 {name=MBPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1330 0 1 {name=l69 lab=dp}
C {lab_pin.sym} 740 -1300 0 0 {name=l70 lab=on}
C {lab_pin.sym} 780 -1270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 780 -1300 0 1 {name=l72 lab=vss}
T {output buffers fed from the other output, so a rail rises only after the latch has decided} 800 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -1300 0 0 {name=MBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -1330 0 1 {name=l73 lab=op}
C {lab_pin.sym} 1300 -1300 0 0 {name=l74 lab=on}
C {lab_pin.sym} 1340 -1270 0 1 {name=l75 lab=dp}
C {lab_pin.sym} 1340 -1300 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -1300 0 0 {name=MBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -1330 0 1 {name=l77 lab=dn}
C {lab_pin.sym} 1860 -1300 0 0 {name=l78 lab=op}
C {lab_pin.sym} 1900 -1270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1900 -1300 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1500 0 0 {name=MBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1530 0 1 {name=l81 lab=on}
C {lab_pin.sym} 180 -1500 0 0 {name=l82 lab=op}
C {lab_pin.sym} 220 -1470 0 1 {name=l83 lab=dn}
C {lab_pin.sym} 220 -1500 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 760 -1500 0 0 {name=CGT model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -1530 0 0 {name=l85 lab=gt}
C {lab_pin.sym} 760 -1470 0 0 {name=l86 lab=vss}
T {180 fF hold keeps the gate still through the decision, which sets the trim span} 800 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -1500 0 0 {name=CGR model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -1530 0 0 {name=l87 lab=gr}
C {lab_pin.sym} 1320 -1470 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -1500 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1880 -1530 0 0 {name=l89 lab=on}
C {lab_pin.sym} 1880 -1470 0 0 {name=l90 lab=vss}
T {wire} 1920 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -1700 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 200 -1730 0 0 {name=l91 lab=op}
C {lab_pin.sym} 200 -1670 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1700 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1730 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 180 -1700 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 220 -1670 0 1 {name=l99 lab=clkb}
C {lab_pin.sym} 220 -1700 0 1 {name=l100 lab=vdd}
T {weak pull-up, so the refresh switches close only after the outputs are back at vdd} 240 -1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -1700 0 0 {name=MKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1730 0 1 {name=l101 lab=clkb}
C {lab_pin.sym} 740 -1700 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 780 -1670 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 780 -1700 0 1 {name=l104 lab=vss}
T {opens the refresh switches before the outputs move} 800 -1660 0 0 0.2 0.2 {}
