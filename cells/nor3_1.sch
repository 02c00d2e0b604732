v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 -170 0 0 {name=p10 lab=a}
C {ipin.sym} -160 -140 0 0 {name=p11 lab=b}
C {ipin.sym} -100 -110 0 0 {name=p12 lab=c}
C {opin.sym} 920 400 0 0 {name=p9 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 220 880 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 70 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
T {three in series} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 190 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l2 lab=vdd}
T {three in series} 240 170 0 0 0.2 0.2 {}
N 220 100 220 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 310 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l3 lab=vdd}
T {three in series} 240 290 0 0 0.2 0.2 {}
N 220 220 220 280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 510 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l4 lab=vss}
T {single device pulls down} 240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 630 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l5 lab=vss}
T {single device pulls down} 560 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 750 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l6 lab=vss}
T {single device pulls down} 880 730 0 0 0.2 0.2 {}
N 220 440 220 480 {}
N 540 440 540 600 {}
N 860 440 860 720 {}
N 220 540 220 820 {}
N 540 660 540 820 {}
N 860 780 860 820 {}
N 220 440 540 440 {}
N 540 440 860 440 {}
N 220 820 540 820 {}
N 540 820 860 820 {}
N 220 -80 220 40 {}
N 220 340 220 400 {}
N 220 820 220 880 {}
N 220 400 220 440 {}
N 220 400 920 400 {}
N -220 -170 -180 -170 {}
N -180 -170 -180 70 {}
N -180 70 -180 510 {}
N -180 70 180 70 {}
N -180 510 180 510 {}
N -160 -140 -120 -140 {}
N -120 -140 -120 190 {}
N -120 190 -120 630 {}
N -120 190 180 190 {}
N -120 630 500 630 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 310 {}
N -60 310 -60 750 {}
N -60 310 180 310 {}
N -60 750 820 750 {}
