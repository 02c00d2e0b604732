v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 -170 0 0 {name=p8 lab=a}
C {ipin.sym} -160 -140 0 0 {name=p9 lab=en}
C {ipin.sym} -100 -110 0 0 {name=p10 lab=enb}
C {opin.sym} 920 280 0 0 {name=p7 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 220 600 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 70 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
T {minimum, holds a latch node} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 190 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l2 lab=vdd}
T {minimum, holds a latch node} 240 170 0 0 0.2 0.2 {}
N 220 100 220 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 370 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l3 lab=vss}
T {minimum, holds a latch node} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 490 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l4 lab=vss}
T {minimum, holds a latch node} 240 470 0 0 0.2 0.2 {}
N 220 400 220 460 {}
N 220 -80 220 40 {}
N 220 220 220 280 {}
N 220 520 220 600 {}
N 220 280 220 340 {}
N 220 280 920 280 {}
N -220 -170 -180 -170 {}
N -180 -170 -180 70 {}
N -180 70 -180 490 {}
N -180 70 180 70 {}
N -180 490 180 490 {}
N -160 -140 -120 -140 {}
N -120 -140 -120 370 {}
N -120 370 180 370 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 190 {}
N -60 190 180 190 {}
