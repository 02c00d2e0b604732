v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -140 0 0 {name=p8 lab=a}
C {ipin.sym} -100 -110 0 0 {name=p9 lab=b}
C {opin.sym} 920 320 0 0 {name=p7 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 220 640 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l1 lab=vdd}
T {single device pulls up} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 210 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l2 lab=vdd}
T {single device pulls up} 560 190 0 0 0.2 0.2 {}
N 220 20 220 60 {}
N 540 20 540 180 {}
N 220 120 220 280 {}
N 540 240 540 280 {}
N 220 20 540 20 {}
N 220 280 540 280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 410 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l3 lab=vss}
T {series pair for about 15 fF} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 530 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l4 lab=vss}
T {series pair for about 15 fF} 240 510 0 0 0.2 0.2 {}
N 220 440 220 500 {}
N 220 -80 220 20 {}
N 220 280 220 320 {}
N 220 560 220 640 {}
N 220 320 220 380 {}
N 220 320 920 320 {}
N -160 -140 -120 -140 {}
N -120 -140 -120 90 {}
N -120 90 -120 410 {}
N -120 90 180 90 {}
N -120 410 180 410 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 210 {}
N -60 210 -60 530 {}
N -60 210 500 210 {}
N -60 530 180 530 {}
