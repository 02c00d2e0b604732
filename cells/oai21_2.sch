v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 -170 0 0 {name=p10 lab=a}
C {ipin.sym} -160 -140 0 0 {name=p11 lab=b}
C {ipin.sym} -100 -110 0 0 {name=p12 lab=c}
C {opin.sym} 920 440 0 0 {name=p9 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 220 920 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l1 lab=vdd}
T {series pair} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 210 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l2 lab=vdd}
T {series pair} 240 190 0 0 0.2 0.2 {}
N 220 120 220 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 330 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l3 lab=vdd}
T {single device pulls up} 560 310 0 0 0.2 0.2 {}
N 220 20 220 60 {}
N 540 20 540 300 {}
N 220 240 220 400 {}
N 540 360 540 400 {}
N 220 20 540 20 {}
N 220 400 540 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l4 lab=vss}
T {two in series} 240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 670 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l5 lab=vss}
T {two in series} 560 650 0 0 0.2 0.2 {}
N 220 480 220 520 {}
N 540 480 540 640 {}
N 220 580 220 740 {}
N 540 700 540 740 {}
N 220 480 540 480 {}
N 220 740 540 740 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 810 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l6 lab=vss}
T {two in series} 240 790 0 0 0.2 0.2 {}
N 220 740 220 780 {}
N 220 -80 220 20 {}
N 220 400 220 440 {}
N 220 840 220 920 {}
N 220 440 220 480 {}
N 220 440 920 440 {}
N -220 -170 -180 -170 {}
N -180 -170 -180 90 {}
N -180 90 -180 550 {}
N -180 90 180 90 {}
N -180 550 180 550 {}
N -160 -140 -120 -140 {}
N -120 -140 -120 210 {}
N -120 210 -120 670 {}
N -120 210 180 210 {}
N -120 670 500 670 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 330 {}
N -60 330 -60 810 {}
N -60 330 500 330 {}
N -60 810 180 810 {}
