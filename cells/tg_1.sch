v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 220 -60 0 0 {name=p3 lab=a}
C {iopin.sym} 220 360 0 0 {name=p4 lab=b}
C {ipin.sym} -160 -160 0 0 {name=p5 lab=en}
C {ipin.sym} -100 -130 0 0 {name=p6 lab=enb}
C {iopin.sym} 600 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} 600 -170 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 90 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l1 lab=vss}
T {writes a latch within a 0.1 ns pulse} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 210 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l2 lab=vdd}
T {1.5 um against the weaker hole mobility} 560 190 0 0 0.2 0.2 {}
N 220 20 220 60 {}
N 540 20 540 180 {}
N 220 120 220 280 {}
N 540 240 540 280 {}
N 220 20 540 20 {}
N 220 280 540 280 {}
N 220 -60 220 20 {}
N 220 280 220 360 {}
N -160 -160 -120 -160 {}
N -120 -160 -120 90 {}
N -120 90 180 90 {}
N -100 -130 -60 -130 {}
N -60 -130 -60 210 {}
N -60 210 500 210 {}
