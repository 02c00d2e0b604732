v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -110 0 0 {name=p6 lab=a}
C {opin.sym} 920 160 0 0 {name=p5 lab=y}
C {iopin.sym} 220 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 220 360 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 70 0 0 {name=MP1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
T {twice the NMOS width for equal edges} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l2 lab=vss}
T {predriver of the smp buffers and wide gates} 240 230 0 0 0.2 0.2 {}
N 220 -80 220 40 {}
N 220 100 220 160 {}
N 220 280 220 360 {}
N 220 160 220 220 {}
N 220 160 920 160 {}
N -100 -110 -60 -110 {}
N -60 -110 -60 70 {}
N -60 70 -60 250 {}
N -60 70 180 70 {}
N -60 250 180 250 {}
