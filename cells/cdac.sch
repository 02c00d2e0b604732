v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=top}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=bu8}
C {iopin.sym} 40 -340 0 0 {name=p3 lab=bu4}
C {iopin.sym} 40 -310 0 0 {name=p4 lab=bu2}
C {iopin.sym} 40 -280 0 0 {name=p5 lab=bu1}
C {iopin.sym} 40 -250 0 0 {name=p6 lab=bd8}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=bd4}
C {iopin.sym} 40 -190 0 0 {name=p8 lab=bd2}
C {iopin.sym} 40 -160 0 0 {name=p9 lab=bd1}
C {iopin.sym} 40 -130 0 0 {name=p10 lab=bc1}
C {iopin.sym} 40 -100 0 0 {name=p11 lab=br16}
C {iopin.sym} 40 -70 0 0 {name=p12 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=p13 lab=top}
C {lab_pin.sym} 200 -70 0 0 {name=p14 lab=bu8}
T {6.25 fF unit, MIM top plate on top} 230 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -100 0 0 {name=C2 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -130 0 0 {name=p15 lab=top}
C {lab_pin.sym} 360 -70 0 0 {name=p16 lab=bu8}
C {sg13g2_pr/cap_cmim.sym} 520 -100 0 0 {name=C3 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=p17 lab=top}
C {lab_pin.sym} 520 -70 0 0 {name=p18 lab=bu8}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=C4 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=p19 lab=top}
C {lab_pin.sym} 680 -70 0 0 {name=p20 lab=bu8}
C {sg13g2_pr/cap_cmim.sym} 840 -100 0 0 {name=C5 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -130 0 0 {name=p21 lab=top}
C {lab_pin.sym} 840 -70 0 0 {name=p22 lab=bu8}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C6 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=p23 lab=top}
C {lab_pin.sym} 1000 -70 0 0 {name=p24 lab=bu8}
C {sg13g2_pr/cap_cmim.sym} 1160 -100 0 0 {name=C7 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -130 0 0 {name=p25 lab=top}
C {lab_pin.sym} 1160 -70 0 0 {name=p26 lab=bu8}
C {sg13g2_pr/cap_cmim.sym} 1320 -100 0 0 {name=C8 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=p27 lab=top}
C {lab_pin.sym} 1320 -70 0 0 {name=p28 lab=bu8}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=C9 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=p29 lab=top}
C {lab_pin.sym} 200 90 0 0 {name=p30 lab=bu4}
C {sg13g2_pr/cap_cmim.sym} 360 60 0 0 {name=C10 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=p31 lab=top}
C {lab_pin.sym} 360 90 0 0 {name=p32 lab=bu4}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=C11 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=p33 lab=top}
C {lab_pin.sym} 520 90 0 0 {name=p34 lab=bu4}
C {sg13g2_pr/cap_cmim.sym} 680 60 0 0 {name=C12 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=p35 lab=top}
C {lab_pin.sym} 680 90 0 0 {name=p36 lab=bu4}
C {sg13g2_pr/cap_cmim.sym} 840 60 0 0 {name=C13 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 30 0 0 {name=p37 lab=top}
C {lab_pin.sym} 840 90 0 0 {name=p38 lab=bu2}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=C14 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=p39 lab=top}
C {lab_pin.sym} 1000 90 0 0 {name=p40 lab=bu2}
C {sg13g2_pr/cap_cmim.sym} 1160 60 0 0 {name=C15 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 30 0 0 {name=p41 lab=top}
C {lab_pin.sym} 1160 90 0 0 {name=p42 lab=bu1}
C {sg13g2_pr/cap_cmim.sym} 1320 60 0 0 {name=C16 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=p43 lab=top}
C {lab_pin.sym} 1320 90 0 0 {name=p44 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=C17 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 190 0 0 {name=p45 lab=top}
C {lab_pin.sym} 200 250 0 0 {name=p46 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 360 220 0 0 {name=C18 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=p47 lab=top}
C {lab_pin.sym} 360 250 0 0 {name=p48 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=C19 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=p49 lab=top}
C {lab_pin.sym} 520 250 0 0 {name=p50 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 680 220 0 0 {name=C20 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=p51 lab=top}
C {lab_pin.sym} 680 250 0 0 {name=p52 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 840 220 0 0 {name=C21 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 190 0 0 {name=p53 lab=top}
C {lab_pin.sym} 840 250 0 0 {name=p54 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 1000 220 0 0 {name=C22 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=p55 lab=top}
C {lab_pin.sym} 1000 250 0 0 {name=p56 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 1160 220 0 0 {name=C23 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 190 0 0 {name=p57 lab=top}
C {lab_pin.sym} 1160 250 0 0 {name=p58 lab=bd8}
C {sg13g2_pr/cap_cmim.sym} 1320 220 0 0 {name=C24 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=p59 lab=top}
C {lab_pin.sym} 1320 250 0 0 {name=p60 lab=bd4}
C {sg13g2_pr/cap_cmim.sym} 200 380 0 0 {name=C25 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 350 0 0 {name=p61 lab=top}
C {lab_pin.sym} 200 410 0 0 {name=p62 lab=bd4}
C {sg13g2_pr/cap_cmim.sym} 360 380 0 0 {name=C26 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 350 0 0 {name=p63 lab=top}
C {lab_pin.sym} 360 410 0 0 {name=p64 lab=bd4}
C {sg13g2_pr/cap_cmim.sym} 520 380 0 0 {name=C27 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 350 0 0 {name=p65 lab=top}
C {lab_pin.sym} 520 410 0 0 {name=p66 lab=bd4}
C {sg13g2_pr/cap_cmim.sym} 680 380 0 0 {name=C28 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 350 0 0 {name=p67 lab=top}
C {lab_pin.sym} 680 410 0 0 {name=p68 lab=bd2}
C {sg13g2_pr/cap_cmim.sym} 840 380 0 0 {name=C29 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 350 0 0 {name=p69 lab=top}
C {lab_pin.sym} 840 410 0 0 {name=p70 lab=bd2}
C {sg13g2_pr/cap_cmim.sym} 1000 380 0 0 {name=C30 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 350 0 0 {name=p71 lab=top}
C {lab_pin.sym} 1000 410 0 0 {name=p72 lab=bd1}
C {sg13g2_pr/cap_cmim.sym} 1160 380 0 0 {name=C31 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 350 0 0 {name=p73 lab=top}
C {lab_pin.sym} 1160 410 0 0 {name=p74 lab=bc1}
C {sg13g2_pr/cap_cmim.sym} 1320 380 0 0 {name=C32 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 350 0 0 {name=p75 lab=top}
C {lab_pin.sym} 1320 410 0 0 {name=p76 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 200 540 0 0 {name=C33 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 510 0 0 {name=p77 lab=top}
C {lab_pin.sym} 200 570 0 0 {name=p78 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 360 540 0 0 {name=C34 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 510 0 0 {name=p79 lab=top}
C {lab_pin.sym} 360 570 0 0 {name=p80 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 520 540 0 0 {name=C35 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=p81 lab=top}
C {lab_pin.sym} 520 570 0 0 {name=p82 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 680 540 0 0 {name=C36 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 510 0 0 {name=p83 lab=top}
C {lab_pin.sym} 680 570 0 0 {name=p84 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 840 540 0 0 {name=C37 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=p85 lab=top}
C {lab_pin.sym} 840 570 0 0 {name=p86 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 1000 540 0 0 {name=C38 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 510 0 0 {name=p87 lab=top}
C {lab_pin.sym} 1000 570 0 0 {name=p88 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 1160 540 0 0 {name=C39 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 510 0 0 {name=p89 lab=top}
C {lab_pin.sym} 1160 570 0 0 {name=p90 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 1320 540 0 0 {name=C40 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=p91 lab=top}
C {lab_pin.sym} 1320 570 0 0 {name=p92 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=C41 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=p93 lab=top}
C {lab_pin.sym} 200 730 0 0 {name=p94 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 360 700 0 0 {name=C42 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 670 0 0 {name=p95 lab=top}
C {lab_pin.sym} 360 730 0 0 {name=p96 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 520 700 0 0 {name=C43 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=p97 lab=top}
C {lab_pin.sym} 520 730 0 0 {name=p98 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 680 700 0 0 {name=C44 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 670 0 0 {name=p99 lab=top}
C {lab_pin.sym} 680 730 0 0 {name=p100 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 840 700 0 0 {name=C45 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 670 0 0 {name=p101 lab=top}
C {lab_pin.sym} 840 730 0 0 {name=p102 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C46 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=p103 lab=top}
C {lab_pin.sym} 1000 730 0 0 {name=p104 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 1160 700 0 0 {name=C47 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 670 0 0 {name=p105 lab=top}
C {lab_pin.sym} 1160 730 0 0 {name=p106 lab=br16}
C {sg13g2_pr/cap_cmim.sym} 1320 700 0 0 {name=C48 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=p107 lab=top}
C {lab_pin.sym} 1320 730 0 0 {name=p108 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 200 860 0 0 {name=C49 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 830 0 0 {name=p109 lab=top}
C {lab_pin.sym} 200 890 0 0 {name=p110 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 360 860 0 0 {name=C50 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 830 0 0 {name=p111 lab=top}
C {lab_pin.sym} 360 890 0 0 {name=p112 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 520 860 0 0 {name=C51 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=p113 lab=top}
C {lab_pin.sym} 520 890 0 0 {name=p114 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 680 860 0 0 {name=C52 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 830 0 0 {name=p115 lab=top}
C {lab_pin.sym} 680 890 0 0 {name=p116 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 840 860 0 0 {name=C53 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 830 0 0 {name=p117 lab=top}
C {lab_pin.sym} 840 890 0 0 {name=p118 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 1000 860 0 0 {name=C54 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 830 0 0 {name=p119 lab=top}
C {lab_pin.sym} 1000 890 0 0 {name=p120 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 1160 860 0 0 {name=C55 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 830 0 0 {name=p121 lab=top}
C {lab_pin.sym} 1160 890 0 0 {name=p122 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 1320 860 0 0 {name=C56 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=p123 lab=top}
C {lab_pin.sym} 1320 890 0 0 {name=p124 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 200 1020 0 0 {name=C57 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 200 990 0 0 {name=p125 lab=top}
C {lab_pin.sym} 200 1050 0 0 {name=p126 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 360 1020 0 0 {name=C58 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 360 990 0 0 {name=p127 lab=top}
C {lab_pin.sym} 360 1050 0 0 {name=p128 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 520 1020 0 0 {name=C59 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 520 990 0 0 {name=p129 lab=top}
C {lab_pin.sym} 520 1050 0 0 {name=p130 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 680 1020 0 0 {name=C60 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 680 990 0 0 {name=p131 lab=top}
C {lab_pin.sym} 680 1050 0 0 {name=p132 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 840 1020 0 0 {name=C61 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 990 0 0 {name=p133 lab=top}
C {lab_pin.sym} 840 1050 0 0 {name=p134 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 1000 1020 0 0 {name=C62 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 990 0 0 {name=p135 lab=top}
C {lab_pin.sym} 1000 1050 0 0 {name=p136 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 1160 1020 0 0 {name=C63 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 990 0 0 {name=p137 lab=top}
C {lab_pin.sym} 1160 1050 0 0 {name=p138 lab=br17}
C {sg13g2_pr/cap_cmim.sym} 1320 1020 0 0 {name=C64 model=cap_cmim w=1.99u l=1.99u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 990 0 0 {name=p139 lab=top}
C {lab_pin.sym} 1320 1050 0 0 {name=p140 lab=br17}
C {sg13g2_pr/cap_cpara.sym} 200 1180 0 0 {name=C65 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 1150 0 0 {name=p141 lab=top}
C {lab_pin.sym} 200 1210 0 0 {name=p142 lab=0}
T {top-plate routing over the array} 230 1100 0 0 0.2 0.2 {}
T {Drawn by scripts/draw/frontend.py from its device table. Change the script, not this file.} 0 -640 0 0 0.3 0.3 {}
