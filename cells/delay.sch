v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -110 0 0 {name=p1 lab=a}
C {opin.sym} 1320 160 0 0 {name=p2 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 220 360 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 70 0 0 {name=MP1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
T {long channel, about 0.25 ns a stage at ss and 0 C} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 70 0 0 {name=MP2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l4 lab=vss}
N 220 -80 220 40 {}
N 220 -80 720 -80 {}
N 720 -80 720 40 {}
N 220 100 220 160 {}
N 220 280 220 360 {}
N 220 360 720 360 {}
N 720 280 720 360 {}
N 220 160 220 220 {}
N 220 160 440 160 {}
N 440 160 440 70 {}
N 440 160 440 250 {}
N 440 70 680 70 {}
N 440 250 680 250 {}
N 720 100 720 160 {}
N 720 160 720 220 {}
N 720 160 1320 160 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 70 {}
N -60 70 -60 250 {}
N -60 70 180 70 {}
N -60 250 180 250 {}
