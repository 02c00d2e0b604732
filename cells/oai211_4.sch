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
C {opin.sym} 920 560 0 0 {name=p11 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} 220 1160 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MP1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l1 lab=vdd}
T {series pair for a 14 fF group input} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 210 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l2 lab=vdd}
T {series pair for a 14 fF group input} 240 190 0 0 0.2 0.2 {}
N 220 120 220 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 330 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l3 lab=vdd}
T {single device pulls up} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 450 0 0 {name=MP4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l4 lab=vdd}
T {single device pulls up} 880 430 0 0 0.2 0.2 {}
N 220 20 220 60 {}
N 540 20 540 300 {}
N 860 20 860 420 {}
N 220 240 220 520 {}
N 540 360 540 520 {}
N 860 480 860 520 {}
N 220 20 540 20 {}
N 540 20 860 20 {}
N 220 520 540 520 {}
N 540 520 860 520 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 670 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l5 lab=vss}
T {three in series} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 790 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=l6 lab=vss}
T {three in series} 560 770 0 0 0.2 0.2 {}
N 220 600 220 640 {}
N 540 600 540 760 {}
N 220 700 220 860 {}
N 540 820 540 860 {}
N 220 600 540 600 {}
N 220 860 540 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 930 0 0 {name=MN3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l7 lab=vss}
T {three in series} 240 910 0 0 0.2 0.2 {}
N 220 860 220 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1050 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l8 lab=vss}
T {three in series} 240 1030 0 0 0.2 0.2 {}
N 220 960 220 1020 {}
N 220 -80 220 20 {}
N 220 520 220 560 {}
N 220 1080 220 1160 {}
N 220 560 220 600 {}
N 220 560 920 560 {}
N -280 -200 -240 -200 {}
N -240 -200 -240 90 {}
N -240 90 -240 670 {}
N -240 90 180 90 {}
N -240 670 180 670 {}
N -220 -170 -180 -170 {}
N -180 -170 -180 210 {}
N -180 210 -180 790 {}
N -180 210 180 210 {}
N -180 790 500 790 {}
N -160 -140 -120 -140 {}
N -120 -140 -120 330 {}
N -120 330 -120 930 {}
N -120 330 500 330 {}
N -120 930 180 930 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 450 {}
N -60 450 -60 1050 {}
N -60 450 820 450 {}
N -60 1050 180 1050 {}
