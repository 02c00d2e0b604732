v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=in}
C {opin.sym} 40 -370 0 0 {name=p2 lab=out}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=en}
C {iopin.sym} 40 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p6 lab=in}
C {lab_pin.sym} 180 -100 0 0 {name=p7 lab=gate}
C {lab_pin.sym} 220 -70 0 1 {name=p8 lab=out}
C {lab_pin.sym} 220 -100 0 1 {name=p9 lab=vss}
T {sampling switch, 80 ohm at ss_cold mid-rail} 230 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p10 lab=in}
C {lab_pin.sym} 600 -100 0 0 {name=p11 lab=gate}
C {lab_pin.sym} 640 -70 0 1 {name=p12 lab=boot}
C {lab_pin.sym} 640 -100 0 1 {name=p13 lab=vss}
T {lifts the capacitor bottom to in} 650 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=p15 lab=gate}
C {lab_pin.sym} 1060 -70 0 1 {name=p16 lab=cap}
C {lab_pin.sym} 1060 -100 0 1 {name=p17 lab=cap}
T {recharge from vdd, gated by the switch gate} 1070 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p18 lab=cap}
C {lab_pin.sym} 1440 -100 0 0 {name=p19 lab=pass}
C {lab_pin.sym} 1480 -70 0 1 {name=p20 lab=gate}
C {lab_pin.sym} 1480 -100 0 1 {name=p21 lab=cap}
T {pass device, lifts the gate within 100 ps} 1490 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=p22 lab=boot}
C {lab_pin.sym} 180 120 0 0 {name=p23 lab=enb}
C {lab_pin.sym} 220 150 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=p25 lab=vss}
T {small, limits the in-to-vss spike at turn-off} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=p26 lab=gate}
C {lab_pin.sym} 600 120 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 640 150 0 1 {name=p28 lab=shield}
C {lab_pin.sym} 640 120 0 1 {name=p29 lab=vss}
T {keeps the discharge device below vdd} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=p30 lab=shield}
C {lab_pin.sym} 1020 120 0 0 {name=p31 lab=enb}
C {lab_pin.sym} 1060 150 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 1060 120 0 1 {name=p33 lab=vss}
T {discharges the gate in 100 ps} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 120 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 90 0 1 {name=p34 lab=pass}
C {lab_pin.sym} 1440 120 0 0 {name=p35 lab=en}
C {lab_pin.sym} 1480 150 0 1 {name=p36 lab=boot}
C {lab_pin.sym} 1480 120 0 1 {name=p37 lab=vss}
T {pulls pass to boot at turn-on} 1490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=p38 lab=pass}
C {lab_pin.sym} 180 340 0 0 {name=p39 lab=gate}
C {lab_pin.sym} 220 370 0 1 {name=p40 lab=boot}
C {lab_pin.sym} 220 340 0 1 {name=p41 lab=vss}
T {lets pass follow boot fully while on} 230 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 340 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=p42 lab=vdd}
C {lab_pin.sym} 600 340 0 0 {name=p43 lab=en}
C {lab_pin.sym} 640 370 0 1 {name=p44 lab=pass}
C {lab_pin.sym} 640 340 0 1 {name=p45 lab=vdd}
T {turns M4 off at once when en falls} 650 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 340 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=p46 lab=vdd}
C {lab_pin.sym} 1020 340 0 0 {name=p47 lab=en}
C {lab_pin.sym} 1060 370 0 1 {name=p48 lab=enb}
C {lab_pin.sym} 1060 340 0 1 {name=p49 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 340 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 310 0 1 {name=p50 lab=enb}
C {lab_pin.sym} 1440 340 0 0 {name=p51 lab=en}
C {lab_pin.sym} 1480 370 0 1 {name=p52 lab=vss}
C {lab_pin.sym} 1480 340 0 1 {name=p53 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=p54 lab=cap}
C {lab_pin.sym} 200 590 0 0 {name=p55 lab=boot}
T {385 fF, seven times the gate load} 230 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 560 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=p56 lab=cap}
C {lab_pin.sym} 620 590 0 0 {name=p57 lab=vss}
T {wire and plate of cap} 650 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 560 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=p58 lab=boot}
C {lab_pin.sym} 1040 590 0 0 {name=p59 lab=vss}
T {bottom plate of C1 and wire} 1070 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 560 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=p60 lab=out}
C {lab_pin.sym} 1460 590 0 0 {name=p61 lab=vss}
T {bus wire to the drivers} 1490 480 0 0 0.2 0.2 {}
T {Drawn by scripts/draw/frontend.py from its device table. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
