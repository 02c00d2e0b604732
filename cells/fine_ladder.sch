v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=enb}
C {opin.sym} 40 -310 0 0 {name=p4 lab=vcal}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=p6 lab=enb}
C {lab_pin.sym} 220 -70 0 1 {name=p7 lab=head}
C {lab_pin.sym} 220 -100 0 1 {name=p8 lab=vdd}
T {about 5 % of the string, sets vcal a little under VDD/8} 230 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -100 0 0 {name=R1 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -130 0 0 {name=p9 lab=head}
C {lab_pin.sym} 620 -70 0 0 {name=p10 lab=t7}
T {550 ohm segments, 260 uA at tt in calibration only} 650 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -100 0 0 {name=R2 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -130 0 0 {name=p11 lab=t7}
C {lab_pin.sym} 1040 -70 0 0 {name=p12 lab=t6}
C {sg13g2_pr/rppd.sym} 1460 -100 0 0 {name=R3 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -130 0 0 {name=p13 lab=t6}
C {lab_pin.sym} 1460 -70 0 0 {name=p14 lab=t5}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=R4 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 90 0 0 {name=p15 lab=t5}
C {lab_pin.sym} 200 150 0 0 {name=p16 lab=t4}
C {sg13g2_pr/rppd.sym} 620 120 0 0 {name=R5 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 90 0 0 {name=p17 lab=t4}
C {lab_pin.sym} 620 150 0 0 {name=p18 lab=t3}
C {sg13g2_pr/rppd.sym} 1040 120 0 0 {name=R6 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 90 0 0 {name=p19 lab=t3}
C {lab_pin.sym} 1040 150 0 0 {name=p20 lab=t2}
C {sg13g2_pr/rppd.sym} 1460 120 0 0 {name=R7 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 90 0 0 {name=p21 lab=t2}
C {lab_pin.sym} 1460 150 0 0 {name=p22 lab=vcal}
C {sg13g2_pr/rppd.sym} 200 340 0 0 {name=R8 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 310 0 0 {name=p23 lab=vcal}
C {lab_pin.sym} 200 370 0 0 {name=p24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 340 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=p25 lab=vcal}
C {lab_pin.sym} 620 370 0 0 {name=p26 lab=vss}
T {route to the calibration driver} 650 260 0 0 0.2 0.2 {}
T {Drawn by scripts/draw/frontend.py from its device table. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
