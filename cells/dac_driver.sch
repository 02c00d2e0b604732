v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=out}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=bus}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=smp}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=smpb}
C {ipin.sym} 40 -280 0 0 {name=p5 lab=hib}
C {iopin.sym} 40 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=vlo}
C {iopin.sym} 40 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p9 lab=bus}
C {lab_pin.sym} 180 -100 0 0 {name=p10 lab=smp}
C {lab_pin.sym} 220 -70 0 1 {name=p11 lab=out}
C {lab_pin.sym} 220 -100 0 1 {name=p12 lab=vss}
T {12 um pair for mid-rail tracking at ss_hot} 230 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p13 lab=out}
C {lab_pin.sym} 600 -100 0 0 {name=p14 lab=smpb}
C {lab_pin.sym} 640 -70 0 1 {name=p15 lab=bus}
C {lab_pin.sym} 640 -100 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=p18 lab=hib}
C {lab_pin.sym} 1060 -70 0 1 {name=p19 lab=up}
C {lab_pin.sym} 1060 -100 0 1 {name=p20 lab=vdd}
T {stack of two, 1 kohm up at ss_cold} 1070 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p21 lab=up}
C {lab_pin.sym} 1440 -100 0 0 {name=p22 lab=smp}
C {lab_pin.sym} 1480 -70 0 1 {name=p23 lab=out}
C {lab_pin.sym} 1480 -100 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=p25 lab=out}
C {lab_pin.sym} 180 120 0 0 {name=p26 lab=smpb}
C {lab_pin.sym} 220 150 0 1 {name=p27 lab=down}
C {lab_pin.sym} 220 120 0 1 {name=p28 lab=vss}
T {stack of two, 1 kohm down, also to vcal} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=p29 lab=down}
C {lab_pin.sym} 600 120 0 0 {name=p30 lab=hib}
C {lab_pin.sym} 640 150 0 1 {name=p31 lab=vlo}
C {lab_pin.sym} 640 120 0 1 {name=p32 lab=vss}
T {Drawn by scripts/draw/frontend.py from its device table. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
