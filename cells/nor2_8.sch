v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -140 0 0 {name=p8 lab=a}
C {ipin.sym} -100 -110 0 0 {name=p9 lab=b}
C {opin.sym} 920 280 0 0 {name=p7 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 220 640 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 70 0 0 {name=MP1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
T {series pair for 16 um buffers or many gate inputs} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 190 0 0 {name=MP2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l2 lab=vdd}
T {series pair for 16 um buffers or many gate inputs} 240 170 0 0 0.2 0.2 {}
N 220 100 220 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 390 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l3 lab=vss}
T {single device pulls down} 240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 510 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l4 lab=vss}
T {single device pulls down} 560 490 0 0 0.2 0.2 {}
N 220 320 220 360 {}
N 540 320 540 480 {}
N 220 420 220 580 {}
N 540 540 540 580 {}
N 220 320 540 320 {}
N 220 580 540 580 {}
N 220 -80 220 40 {}
N 220 220 220 280 {}
N 220 580 220 640 {}
N 220 280 220 320 {}
N 220 280 920 280 {}
N -160 -140 -120 -140 {}
N -120 -140 -120 70 {}
N -120 70 -120 390 {}
N -120 70 180 70 {}
N -120 390 180 390 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 190 {}
N -60 190 -60 510 {}
N -60 190 180 190 {}
N -60 510 500 510 {}
