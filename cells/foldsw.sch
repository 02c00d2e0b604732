v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=a}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=b}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=en}
C {iopin.sym} 40 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p6 lab=b}
C {lab_pin.sym} 180 -100 0 0 {name=p7 lab=gate}
C {lab_pin.sym} 220 -70 0 1 {name=p8 lab=a}
C {lab_pin.sym} 220 -100 0 1 {name=p9 lab=vss}
T {550 ohm at ss_cold, 0.5 ns settling with the boost delay} 230 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p10 lab=a}
C {lab_pin.sym} 600 -100 0 0 {name=p11 lab=gate}
C {lab_pin.sym} 640 -70 0 1 {name=p12 lab=boot}
C {lab_pin.sym} 640 -100 0 1 {name=p13 lab=vss}
T {lifts the capacitor bottom to a within 150 ps} 650 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=p15 lab=gate}
C {lab_pin.sym} 1060 -70 0 1 {name=p16 lab=cap}
C {lab_pin.sym} 1060 -100 0 1 {name=p17 lab=cap}
T {recharge from vdd, gated by the switch gate} 1070 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p18 lab=cap}
C {lab_pin.sym} 1440 -100 0 0 {name=p19 lab=enb}
C {lab_pin.sym} 1480 -70 0 1 {name=p20 lab=gate}
C {lab_pin.sym} 1480 -100 0 1 {name=p21 lab=cap}
T {sees VDD + v(a) on its gate oxide while on} 1490 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=p22 lab=boot}
C {lab_pin.sym} 180 120 0 0 {name=p23 lab=enb}
C {lab_pin.sym} 220 150 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=p25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=p26 lab=gate}
C {lab_pin.sym} 600 120 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 640 150 0 1 {name=p28 lab=en}
C {lab_pin.sym} 640 120 0 1 {name=p29 lab=vss}
T {discharges the gate into en, never above vdd across it} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=p30 lab=vdd}
C {lab_pin.sym} 1020 120 0 0 {name=p31 lab=en}
C {lab_pin.sym} 1060 150 0 1 {name=p32 lab=enb}
C {lab_pin.sym} 1060 120 0 1 {name=p33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 120 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 90 0 1 {name=p34 lab=enb}
C {lab_pin.sym} 1440 120 0 0 {name=p35 lab=en}
C {lab_pin.sym} 1480 150 0 1 {name=p36 lab=vss}
C {lab_pin.sym} 1480 120 0 1 {name=p37 lab=vss}
T {fast fall of enb starts the boost} 1490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 340 0 0 {name=C1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 310 0 0 {name=p38 lab=cap}
C {lab_pin.sym} 200 370 0 0 {name=p39 lab=boot}
T {123 fF, five times the gate load} 230 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 340 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=p40 lab=cap}
C {lab_pin.sym} 620 370 0 0 {name=p41 lab=vss}
T {wire and plate of cap} 650 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 340 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1040 310 0 0 {name=p42 lab=boot}
C {lab_pin.sym} 1040 370 0 0 {name=p43 lab=vss}
T {bottom plate of C1 and wire} 1070 260 0 0 0.2 0.2 {}
T {Drawn by scripts/draw/frontend.py from its device table. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
