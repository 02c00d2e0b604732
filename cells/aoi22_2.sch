v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 -200 0 0 {name=p12 lab=a}
C {ipin.sym} -220 -170 0 0 {name=p13 lab=b}
C {ipin.sym} -160 -140 0 0 {name=p14 lab=c}
C {ipin.sym} -100 -110 0 0 {name=p15 lab=d}
C {opin.sym} 920 600 0 0 {name=p11 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} 220 1200 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l1 lab=vdd}
T {two in series} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 210 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l2 lab=vdd}
T {two in series} 560 190 0 0 0.2 0.2 {}
N 220 20 220 60 {}
N 540 20 540 180 {}
N 220 120 220 280 {}
N 540 240 540 280 {}
N 220 20 540 20 {}
N 220 280 540 280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 370 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=vdd}
T {two in series} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 490 0 0 {name=MP4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l4 lab=vdd}
T {two in series} 560 470 0 0 0.2 0.2 {}
N 220 300 220 340 {}
N 540 300 540 460 {}
N 220 400 220 560 {}
N 540 520 540 560 {}
N 220 300 540 300 {}
N 220 560 540 560 {}
N 220 280 220 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 710 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l5 lab=vss}
T {series pair} 240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 830 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l6 lab=vss}
T {series pair} 240 810 0 0 0.2 0.2 {}
N 220 740 220 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 950 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l7 lab=vss}
T {series pair} 560 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1070 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l8 lab=vss}
T {series pair} 560 1050 0 0 0.2 0.2 {}
N 540 980 540 1040 {}
N 220 640 220 680 {}
N 540 640 540 920 {}
N 220 860 220 1140 {}
N 540 1100 540 1140 {}
N 220 640 540 640 {}
N 220 1140 540 1140 {}
N 220 -80 220 20 {}
N 220 560 220 600 {}
N 220 1140 220 1200 {}
N 220 600 220 640 {}
N 220 600 920 600 {}
N -280 -200 -240 -200 {}
N -240 -200 -240 90 {}
N -240 90 -240 710 {}
N -240 90 180 90 {}
N -240 710 180 710 {}
N -220 -170 -180 -170 {}
N -180 -170 -180 210 {}
N -180 210 -180 830 {}
N -180 210 500 210 {}
N -180 830 180 830 {}
N -160 -140 -120 -140 {}
N -120 -140 -120 370 {}
N -120 370 -120 950 {}
N -120 370 180 370 {}
N -120 950 500 950 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 490 {}
N -60 490 -60 1070 {}
N -60 490 500 490 {}
N -60 1070 500 1070 {}
