v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=t16}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=t15}
C {opin.sym} -200 -360 0 0 {name=p3 lab=tref}
C {iopin.sym} -200 -390 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RF0 w=2u l=6.699u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l1 lab=t16}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=tref}
T {tref from the trim string, so that it recovers from power-down as the trim gates do} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -500 0 0 {name=RF1 w=10u l=3.351u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -530 0 0 {name=l3 lab=tref}
C {lab_pin.sym} 460 -470 0 0 {name=l4 lab=t15}
T {1 kOhm across t16 and t15, tref at 0.3276 vdd, about 10 uA} 500 -460 0 0 0.2 0.2 {}
T {Drawn by scripts/draw/trim_ladder.py. Change the script, not this file.} 0 -440 0 0 0.3 0.3 {}
