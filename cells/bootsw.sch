v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -260 -260 0 0 0.3 0.3 {}
T {BOOTSTRAP} 330 -300 0 0 0.3 0.3 {}
T {PASS NODE} 470 -170 0 0 0.3 0.3 {}
T {SWITCH} 900 -340 0 0 0.3 0.3 {}
C {ipin.sym} 1180 -60 0 0 {name=p1 lab=in}
C {opin.sym} 1180 160 0 0 {name=p2 lab=out}
C {ipin.sym} -340 0 0 0 {name=p3 lab=en}
C {iopin.sym} -340 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} -340 360 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS for equal edges} -170 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -100 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives M5 and M7 only} -170 120 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 100 0 1 {name=l4 lab=vss}
N -340 0 -260 0 {}
N -260 0 -260 -100 {}
N -260 0 -260 100 {}
N -260 -100 -220 -100 {}
N -260 100 -220 100 {}
N -180 -70 -180 0 {}
N -180 0 -180 70 {}
N -180 0 -60 0 {}
N -60 0 -60 200 {}
N -60 200 360 200 {}
C {lab_pin.sym} -60 0 0 1 {name=l5 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges C1 from vdd while the gate is low} 200 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 400 -200 0 1 {name=l7 lab=cap}
C {lab_pin.sym} 360 -200 0 0 {name=l8 lab=gate}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {385 fF, seven times the gate load} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, limits the spike from in to vss at turn-off} 200 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 230 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l10 lab=vss}
N 400 -170 400 -100 {}
N 400 -100 400 -30 {}
N 400 30 400 100 {}
N 400 100 400 170 {}
N 400 -100 700 -100 {}
N 400 100 520 100 {}
N 520 100 620 100 {}
N 620 100 800 100 {}
C {lab_pin.sym} 400 -100 0 0 {name=l11 lab=cap}
C {lab_pin.sym} 400 100 0 0 {name=l12 lab=boot}
C {sg13g2_pr/cap_cpara.sym} 260 -60 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
T {wire and plate of cap} 100 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -90 0 0 {name=l13 lab=cap}
C {lab_pin.sym} 260 -30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 100 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
T {bottom plate of C1 and wire} 80 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 70 0 0 {name=l15 lab=boot}
C {lab_pin.sym} 260 130 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -40 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns M4 off at once when en falls} 540 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -40 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 480 -40 0 0 {name=l19 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 70 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls pass to boot at turn-on} 440 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 70 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 480 70 0 0 {name=l21 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 70 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lets pass follow boot above vdd - vt} 560 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 580 70 0 0 {name=l23 lab=gate}
N 520 -10 520 20 {}
N 520 20 520 40 {}
N 520 20 620 20 {}
N 620 20 620 40 {}
N 620 20 640 20 {}
N 640 20 640 -70 {}
N 640 -70 660 -70 {}
C {lab_pin.sym} 640 20 0 1 {name=l24 lab=pass}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -70 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lifts the gate within 100 ps} 720 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -70 0 1 {name=l25 lab=cap}
N 700 -40 700 0 {}
N 700 0 740 0 {}
N 740 0 740 70 {}
N 740 70 760 70 {}
N 740 0 1040 0 {}
N 1040 0 1040 70 {}
N 1040 70 1060 70 {}
C {lab_pin.sym} 740 0 0 1 {name=l26 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 70 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lifts the capacitor bottom to in} 820 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 40 0 1 {name=l27 lab=in}
C {lab_pin.sym} 800 70 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 70 0 0 {name=M1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sampling switch, 80 ohm at ss_cold mid-rail} 1120 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 70 0 1 {name=l29 lab=vss}
N 1100 40 1100 -60 {}
N 1100 -60 1180 -60 {}
N 1100 100 1100 160 {}
N 1100 160 1180 160 {}
C {sg13g2_pr/cap_cpara.sym} 1260 220 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {bus wire to the drivers} 1290 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 190 0 0 {name=l30 lab=out}
C {lab_pin.sym} 1260 250 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps the drain of M7 below vdd} 1020 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -230 0 1 {name=l32 lab=gate}
C {lab_pin.sym} 960 -200 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1000 -200 0 1 {name=l34 lab=vss}
N 1000 -170 1000 -140 {}
C {lab_pin.sym} 1000 -155 0 1 {name=l35 lab=shield}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -110 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges the gate in 100 ps} 1020 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -110 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 1000 -80 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1000 -110 0 1 {name=l38 lab=vss}
