v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 920 160 0 0 {name=p4 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p2 lab=vdd}
C {iopin.sym} 220 240 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 70 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
T {minimum, holds a static driver input} 240 50 0 0 0.2 0.2 {}
N 220 -80 220 40 {}
N 220 100 220 160 {}
N 220 160 920 160 {}
C {lab_pin.sym} 180 70 0 0 {name=l5 lab=vss}
