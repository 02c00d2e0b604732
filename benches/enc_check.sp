* Encoder check: every code once, bubbled thermometers and a hold through power-down

.include header.spice
.include ../../netlist/inv_1.spice
.include ../../netlist/inv_2.spice
.include ../../netlist/inv_4.spice
.include ../../netlist/nand2_4.spice
.include ../../netlist/aoi21_2.spice
.include ../../netlist/aoi22_2.spice
.include ../../netlist/tg_1.spice
.include ../../netlist/tinv_1.spice
.include ../../../spice/enc.spice

.param hi={vddd}
* The rail buffers reset 0.55 ns after the strobes fall at 1.32 V and 1.08 ns at 1.08 V (comparator
* decision deck), roughly in proportion to the supply.
.param hold={0.55n + (1.32 - vddd) * 2.2n}

* SUPPLY
vddd vddd 0 {vddd}

* REGISTER CLOCK
* ck follows clk_s 0.2 ns late, as the sequencer buffer at the slow corner, and stays low in
* power-down; the period after power-down registers reset decisions and is not judged.
vck ck_in 0 pwl(0n 0 0.2n 0 0.25n {hi} 2.7n {hi} 2.75n 0 10.2n 0 10.25n {hi} 12.7n {hi} 12.75n 0 20.2n 0
+ 20.25n {hi} 22.7n {hi} 22.75n 0 30.2n 0 30.25n {hi} 32.7n {hi} 32.75n 0 40.2n 0 40.25n {hi}
+ 42.7n {hi} 42.75n 0 50.2n 0 50.25n {hi} 52.7n {hi} 52.75n 0 60.2n 0 60.25n {hi} 62.7n {hi}
+ 62.75n 0 70.2n 0 70.25n {hi} 72.7n {hi} 72.75n 0 80.2n 0 80.25n {hi} 82.7n {hi} 82.75n 0
+ 90.2n 0 90.25n {hi} 92.7n {hi} 92.75n 0 100.2n 0 100.25n {hi} 102.7n {hi} 102.75n 0
+ 110.2n 0 110.25n {hi} 112.7n {hi} 112.75n 0 120.2n 0 120.25n {hi} 122.7n {hi} 122.75n 0
+ 130.2n 0 130.25n {hi} 132.7n {hi} 132.75n 0 140.2n 0 140.25n {hi} 142.7n {hi} 142.75n 0
+ 150.2n 0 150.25n {hi} 152.7n {hi} 152.75n 0 160.2n 0 160.25n {hi} 162.7n {hi} 162.75n 0
+ 170.2n 0 170.25n {hi} 172.7n {hi} 172.75n 0 180.2n 0 180.25n {hi} 182.7n {hi} 182.75n 0
+ 190.2n 0 190.25n {hi} 192.7n {hi} 192.75n 0 200.2n 0 200.25n {hi} 202.7n {hi} 202.75n 0
+ 210.2n 0 210.25n {hi} 212.7n {hi} 212.75n 0 220.2n 0 220.25n {hi} 222.7n {hi} 222.75n 0
+ 230.2n 0 230.25n {hi} 232.7n {hi} 232.75n 0 240.2n 0 240.25n {hi} 242.7n {hi} 242.75n 0
+ 250.2n 0 250.25n {hi} 252.7n {hi} 252.75n 0 260.2n 0 260.25n {hi} 262.7n {hi} 262.75n 0
+ 270.2n 0 270.25n {hi} 272.7n {hi} 272.75n 0 280.2n 0 280.25n {hi} 282.7n {hi} 282.75n 0
+ 290.2n 0 290.25n {hi} 292.7n {hi} 292.75n 0 300.2n 0 300.25n {hi} 302.7n {hi} 302.75n 0
+ 310.2n 0 310.25n {hi} 312.7n {hi} 312.75n 0 320.2n 0 320.25n {hi} 322.7n {hi} 322.75n 0
+ 330.2n 0 330.25n {hi} 332.7n {hi} 332.75n 0 340.2n 0 340.25n {hi} 342.7n {hi} 342.75n 0
+ 350.2n 0 350.25n {hi} 352.7n {hi} 352.75n 0 360.2n 0 360.25n {hi} 362.7n {hi} 362.75n 0
+ 370.2n 0 370.25n {hi} 372.7n {hi} 372.75n 0 380.2n 0 380.25n {hi} 382.7n {hi} 382.75n 0
+ 390.2n 0 390.25n {hi} 392.7n {hi} 392.75n 0 400.2n 0 400.25n {hi} 402.7n {hi} 402.75n 0
+ 410.2n 0 410.25n {hi} 412.7n {hi} 412.75n 0 420.2n 0 420.25n {hi} 422.7n {hi} 422.75n 0
+ 430.2n 0 430.25n {hi} 432.7n {hi} 432.75n 0 440.2n 0 440.25n {hi} 442.7n {hi} 442.75n 0
+ 450.2n 0 450.25n {hi} 452.7n {hi} 452.75n 0 460.2n 0 460.25n {hi} 462.7n {hi} 462.75n 0
+ 470.2n 0 470.25n {hi} 472.7n {hi} 472.75n 0 480.2n 0 480.25n {hi} 482.7n {hi} 482.75n 0
+ 490.2n 0 490.25n {hi} 492.7n {hi} 492.75n 0 500.2n 0 500.25n {hi} 502.7n {hi} 502.75n 0
+ 510.2n 0 510.25n {hi} 512.7n {hi} 512.75n 0 520.2n 0 520.25n {hi} 522.7n {hi} 522.75n 0
+ 530.2n 0 530.25n {hi} 532.7n {hi} 532.75n 0 540.2n 0 540.25n {hi} 542.7n {hi} 542.75n 0
+ 550.2n 0 550.25n {hi} 552.7n {hi} 552.75n 0 560.2n 0 560.25n {hi} 562.7n {hi} 562.75n 0
+ 570.2n 0 570.25n {hi} 572.7n {hi} 572.75n 0 580.2n 0 580.25n {hi} 582.7n {hi} 582.75n 0
+ 590.2n 0 590.25n {hi} 592.7n {hi} 592.75n 0 600.2n 0 600.25n {hi} 602.7n {hi} 602.75n 0
+ 610.2n 0 610.25n {hi} 612.7n {hi} 612.75n 0 620.2n 0 620.25n {hi} 622.7n {hi} 622.75n 0
+ 630.2n 0 630.25n {hi} 632.7n {hi} 632.75n 0 640.2n 0 640.25n {hi} 642.7n {hi} 642.75n 0
+ 650.2n 0 650.25n {hi} 652.7n {hi} 652.75n 0 660.2n 0 660.25n {hi} 662.7n {hi} 662.75n 0
+ 670.2n 0 670.25n {hi} 672.7n {hi} 672.75n 0 780.2n 0 780.25n {hi} 782.7n {hi} 782.75n 0
+ 790.2n 0 790.25n {hi} 792.7n {hi} 792.75n 0 800.2n 0 800.25n {hi} 802.7n {hi} 802.75n 0
+ 810.2n 0 810.25n {hi} 812.7n {hi} 812.75n 0)
rck ck_in ck 50

* DECISIONS
* Codes 37 n mod 64 for n = 0 to 63, then four bubbled thermometers, 10 periods of
* power-down and two more conversions. Each rail rises 0.3 ns after its strobe and falls hold after
* the strobes fall at 10.5 ns.
vdp0 dp0_in 0 pwl(0n 0 13.6n 0 13.65n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 33.6n 0 33.65n {hi} {40.5n+hold} {hi} {40.55n+hold} 0
+ 53.6n 0 53.65n {hi} {60.5n+hold} {hi} {60.55n+hold} 0 83.6n 0 83.65n {hi} {90.5n+hold} {hi} {90.55n+hold} 0 103.6n 0
+ 103.65n {hi} {110.5n+hold} {hi} {110.55n+hold} 0 123.6n 0 123.65n {hi} {130.5n+hold} {hi} {130.55n+hold} 0 133.6n 0
+ 133.65n {hi} {140.5n+hold} {hi} {140.55n+hold} 0 153.6n 0 153.65n {hi} {160.5n+hold} {hi} {160.55n+hold} 0 173.6n 0
+ 173.65n {hi} {180.5n+hold} {hi} {180.55n+hold} 0 193.6n 0 193.65n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 203.6n 0
+ 203.65n {hi} {210.5n+hold} {hi} {210.55n+hold} 0 223.6n 0 223.65n {hi} {230.5n+hold} {hi} {230.55n+hold} 0 243.6n 0
+ 243.65n {hi} {250.5n+hold} {hi} {250.55n+hold} 0 273.6n 0 273.65n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 293.6n 0
+ 293.65n {hi} {300.5n+hold} {hi} {300.55n+hold} 0 313.6n 0 313.65n {hi} {320.5n+hold} {hi} {320.55n+hold} 0 323.6n 0
+ 323.65n {hi} {330.5n+hold} {hi} {330.55n+hold} 0 343.6n 0 343.65n {hi} {350.5n+hold} {hi} {350.55n+hold} 0 363.6n 0
+ 363.65n {hi} {370.5n+hold} {hi} {370.55n+hold} 0 383.6n 0 383.65n {hi} {390.5n+hold} {hi} {390.55n+hold} 0 393.6n 0
+ 393.65n {hi} {400.5n+hold} {hi} {400.55n+hold} 0 413.6n 0 413.65n {hi} {420.5n+hold} {hi} {420.55n+hold} 0 433.6n 0
+ 433.65n {hi} {440.5n+hold} {hi} {440.55n+hold} 0 463.6n 0 463.65n {hi} {470.5n+hold} {hi} {470.55n+hold} 0 483.6n 0
+ 483.65n {hi} {490.5n+hold} {hi} {490.55n+hold} 0 503.6n 0 503.65n {hi} {510.5n+hold} {hi} {510.55n+hold} 0 533.6n 0
+ 533.65n {hi} {540.5n+hold} {hi} {540.55n+hold} 0 553.6n 0 553.65n {hi} {560.5n+hold} {hi} {560.55n+hold} 0 573.6n 0
+ 573.65n {hi} {580.5n+hold} {hi} {580.55n+hold} 0 583.6n 0 583.65n {hi} {590.5n+hold} {hi} {590.55n+hold} 0 603.6n 0
+ 603.65n {hi} {610.5n+hold} {hi} {610.55n+hold} 0 623.6n 0 623.65n {hi} {630.5n+hold} {hi} {630.55n+hold} 0 643.6n 0
+ 643.65n {hi} {650.5n+hold} {hi} {650.55n+hold} 0 663.6n 0 663.65n {hi} {670.5n+hold} {hi} {670.55n+hold} 0 803.6n 0
+ 803.65n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
vdn0 dn0_in 0 pwl(0n 0 3.6n 0 3.65n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 23.6n 0 23.65n {hi} {30.5n+hold} {hi} {30.55n+hold} 0 43.6n 0
+ 43.65n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 63.6n 0 63.65n {hi} {70.5n+hold} {hi} {70.55n+hold} 0 73.6n 0 73.65n {hi}
+ {80.5n+hold} {hi} {80.55n+hold} 0 93.6n 0 93.65n {hi} {100.5n+hold} {hi} {100.55n+hold} 0 113.6n 0 113.65n {hi}
+ {120.5n+hold} {hi} {120.55n+hold} 0 143.6n 0 143.65n {hi} {150.5n+hold} {hi} {150.55n+hold} 0 163.6n 0 163.65n {hi}
+ {170.5n+hold} {hi} {170.55n+hold} 0 183.6n 0 183.65n {hi} {190.5n+hold} {hi} {190.55n+hold} 0 213.6n 0 213.65n {hi}
+ {220.5n+hold} {hi} {220.55n+hold} 0 233.6n 0 233.65n {hi} {240.5n+hold} {hi} {240.55n+hold} 0 253.6n 0 253.65n {hi}
+ {260.5n+hold} {hi} {260.55n+hold} 0 263.6n 0 263.65n {hi} {270.5n+hold} {hi} {270.55n+hold} 0 283.6n 0 283.65n {hi}
+ {290.5n+hold} {hi} {290.55n+hold} 0 303.6n 0 303.65n {hi} {310.5n+hold} {hi} {310.55n+hold} 0 333.6n 0 333.65n {hi}
+ {340.5n+hold} {hi} {340.55n+hold} 0 353.6n 0 353.65n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 373.6n 0 373.65n {hi}
+ {380.5n+hold} {hi} {380.55n+hold} 0 403.6n 0 403.65n {hi} {410.5n+hold} {hi} {410.55n+hold} 0 423.6n 0 423.65n {hi}
+ {430.5n+hold} {hi} {430.55n+hold} 0 443.6n 0 443.65n {hi} {450.5n+hold} {hi} {450.55n+hold} 0 453.6n 0 453.65n {hi}
+ {460.5n+hold} {hi} {460.55n+hold} 0 473.6n 0 473.65n {hi} {480.5n+hold} {hi} {480.55n+hold} 0 493.6n 0 493.65n {hi}
+ {500.5n+hold} {hi} {500.55n+hold} 0 513.6n 0 513.65n {hi} {520.5n+hold} {hi} {520.55n+hold} 0 523.6n 0 523.65n {hi}
+ {530.5n+hold} {hi} {530.55n+hold} 0 543.6n 0 543.65n {hi} {550.5n+hold} {hi} {550.55n+hold} 0 563.6n 0 563.65n {hi}
+ {570.5n+hold} {hi} {570.55n+hold} 0 593.6n 0 593.65n {hi} {600.5n+hold} {hi} {600.55n+hold} 0 613.6n 0 613.65n {hi}
+ {620.5n+hold} {hi} {620.55n+hold} 0 633.6n 0 633.65n {hi} {640.5n+hold} {hi} {640.55n+hold} 0 653.6n 0 653.65n {hi}
+ {660.5n+hold} {hi} {660.55n+hold} 0 673.6n 0 673.65n {hi} {680.5n+hold} {hi} {680.55n+hold} 0 793.6n 0 793.65n {hi}
+ {800.5n+hold} {hi} {800.55n+hold} 0)
vdp1 dp1_in 0 pwl(0n 0 5.2n 0 5.25n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 25.2n 0 25.25n {hi} {30.5n+hold} {hi} {30.55n+hold} 0 35.2n 0
+ 35.25n {hi} {40.5n+hold} {hi} {40.55n+hold} 0 45.2n 0 45.25n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 55.2n 0 55.25n {hi}
+ {60.5n+hold} {hi} {60.55n+hold} 0 75.2n 0 75.25n {hi} {80.5n+hold} {hi} {80.55n+hold} 0 85.2n 0 85.25n {hi} {90.5n+hold} {hi}
+ {90.55n+hold} 0 95.2n 0 95.25n {hi} {100.5n+hold} {hi} {100.55n+hold} 0 105.2n 0 105.25n {hi} {110.5n+hold} {hi}
+ {110.55n+hold} 0 115.2n 0 115.25n {hi} {120.5n+hold} {hi} {120.55n+hold} 0 125.2n 0 125.25n {hi} {130.5n+hold} {hi}
+ {130.55n+hold} 0 145.2n 0 145.25n {hi} {150.5n+hold} {hi} {150.55n+hold} 0 155.2n 0 155.25n {hi} {160.5n+hold} {hi}
+ {160.55n+hold} 0 165.2n 0 165.25n {hi} {170.5n+hold} {hi} {170.55n+hold} 0 175.2n 0 175.25n {hi} {180.5n+hold} {hi}
+ {180.55n+hold} 0 195.2n 0 195.25n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 215.2n 0 215.25n {hi} {220.5n+hold} {hi}
+ {220.55n+hold} 0 225.2n 0 225.25n {hi} {230.5n+hold} {hi} {230.55n+hold} 0 235.2n 0 235.25n {hi} {240.5n+hold} {hi}
+ {240.55n+hold} 0 245.2n 0 245.25n {hi} {250.5n+hold} {hi} {250.55n+hold} 0 265.2n 0 265.25n {hi} {270.5n+hold} {hi}
+ {270.55n+hold} 0 285.2n 0 285.25n {hi} {290.5n+hold} {hi} {290.55n+hold} 0 295.2n 0 295.25n {hi} {300.5n+hold} {hi}
+ {300.55n+hold} 0 305.2n 0 305.25n {hi} {310.5n+hold} {hi} {310.55n+hold} 0 315.2n 0 315.25n {hi} {320.5n+hold} {hi}
+ {320.55n+hold} 0 335.2n 0 335.25n {hi} {340.5n+hold} {hi} {340.55n+hold} 0 345.2n 0 345.25n {hi} {350.5n+hold} {hi}
+ {350.55n+hold} 0 355.2n 0 355.25n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 365.2n 0 365.25n {hi} {370.5n+hold} {hi}
+ {370.55n+hold} 0 385.2n 0 385.25n {hi} {390.5n+hold} {hi} {390.55n+hold} 0 405.2n 0 405.25n {hi} {410.5n+hold} {hi}
+ {410.55n+hold} 0 415.2n 0 415.25n {hi} {420.5n+hold} {hi} {420.55n+hold} 0 425.2n 0 425.25n {hi} {430.5n+hold} {hi}
+ {430.55n+hold} 0 435.2n 0 435.25n {hi} {440.5n+hold} {hi} {440.55n+hold} 0 455.2n 0 455.25n {hi} {460.5n+hold} {hi}
+ {460.55n+hold} 0 475.2n 0 475.25n {hi} {480.5n+hold} {hi} {480.55n+hold} 0 485.2n 0 485.25n {hi} {490.5n+hold} {hi}
+ {490.55n+hold} 0 495.2n 0 495.25n {hi} {500.5n+hold} {hi} {500.55n+hold} 0 505.2n 0 505.25n {hi} {510.5n+hold} {hi}
+ {510.55n+hold} 0 525.2n 0 525.25n {hi} {530.5n+hold} {hi} {530.55n+hold} 0 535.2n 0 535.25n {hi} {540.5n+hold} {hi}
+ {540.55n+hold} 0 545.2n 0 545.25n {hi} {550.5n+hold} {hi} {550.55n+hold} 0 555.2n 0 555.25n {hi} {560.5n+hold} {hi}
+ {560.55n+hold} 0 575.2n 0 575.25n {hi} {580.5n+hold} {hi} {580.55n+hold} 0 595.2n 0 595.25n {hi} {600.5n+hold} {hi}
+ {600.55n+hold} 0 605.2n 0 605.25n {hi} {610.5n+hold} {hi} {610.55n+hold} 0 615.2n 0 615.25n {hi} {620.5n+hold} {hi}
+ {620.55n+hold} 0 625.2n 0 625.25n {hi} {630.5n+hold} {hi} {630.55n+hold} 0 655.2n 0 655.25n {hi} {660.5n+hold} {hi}
+ {660.55n+hold} 0 665.2n 0 665.25n {hi} {670.5n+hold} {hi} {670.55n+hold} 0 795.2n 0 795.25n {hi} {800.5n+hold} {hi}
+ {800.55n+hold} 0 805.2n 0 805.25n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
vdn1 dn1_in 0 pwl(0n 0 15.2n 0 15.25n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 65.2n 0 65.25n {hi} {70.5n+hold} {hi} {70.55n+hold} 0
+ 135.2n 0 135.25n {hi} {140.5n+hold} {hi} {140.55n+hold} 0 185.2n 0 185.25n {hi} {190.5n+hold} {hi} {190.55n+hold} 0
+ 205.2n 0 205.25n {hi} {210.5n+hold} {hi} {210.55n+hold} 0 255.2n 0 255.25n {hi} {260.5n+hold} {hi} {260.55n+hold} 0
+ 275.2n 0 275.25n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 325.2n 0 325.25n {hi} {330.5n+hold} {hi} {330.55n+hold} 0
+ 375.2n 0 375.25n {hi} {380.5n+hold} {hi} {380.55n+hold} 0 395.2n 0 395.25n {hi} {400.5n+hold} {hi} {400.55n+hold} 0
+ 445.2n 0 445.25n {hi} {450.5n+hold} {hi} {450.55n+hold} 0 465.2n 0 465.25n {hi} {470.5n+hold} {hi} {470.55n+hold} 0
+ 515.2n 0 515.25n {hi} {520.5n+hold} {hi} {520.55n+hold} 0 565.2n 0 565.25n {hi} {570.5n+hold} {hi} {570.55n+hold} 0
+ 585.2n 0 585.25n {hi} {590.5n+hold} {hi} {590.55n+hold} 0 635.2n 0 635.25n {hi} {640.5n+hold} {hi} {640.55n+hold} 0
+ 645.2n 0 645.25n {hi} {650.5n+hold} {hi} {650.55n+hold} 0 675.2n 0 675.25n {hi} {680.5n+hold} {hi} {680.55n+hold} 0)
vdp2 dp2_in 0 pwl(0n 0 5.2n 0 5.25n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 25.2n 0 25.25n {hi} {30.5n+hold} {hi} {30.55n+hold} 0 55.2n 0
+ 55.25n {hi} {60.5n+hold} {hi} {60.55n+hold} 0 75.2n 0 75.25n {hi} {80.5n+hold} {hi} {80.55n+hold} 0 95.2n 0 95.25n {hi}
+ {100.5n+hold} {hi} {100.55n+hold} 0 105.2n 0 105.25n {hi} {110.5n+hold} {hi} {110.55n+hold} 0 125.2n 0 125.25n {hi}
+ {130.5n+hold} {hi} {130.55n+hold} 0 145.2n 0 145.25n {hi} {150.5n+hold} {hi} {150.55n+hold} 0 175.2n 0 175.25n {hi}
+ {180.5n+hold} {hi} {180.55n+hold} 0 195.2n 0 195.25n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 215.2n 0 215.25n {hi}
+ {220.5n+hold} {hi} {220.55n+hold} 0 245.2n 0 245.25n {hi} {250.5n+hold} {hi} {250.55n+hold} 0 265.2n 0 265.25n {hi}
+ {270.5n+hold} {hi} {270.55n+hold} 0 285.2n 0 285.25n {hi} {290.5n+hold} {hi} {290.55n+hold} 0 295.2n 0 295.25n {hi}
+ {300.5n+hold} {hi} {300.55n+hold} 0 315.2n 0 315.25n {hi} {320.5n+hold} {hi} {320.55n+hold} 0 335.2n 0 335.25n {hi}
+ {340.5n+hold} {hi} {340.55n+hold} 0 355.2n 0 355.25n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 365.2n 0 365.25n {hi}
+ {370.5n+hold} {hi} {370.55n+hold} 0 385.2n 0 385.25n {hi} {390.5n+hold} {hi} {390.55n+hold} 0 405.2n 0 405.25n {hi}
+ {410.5n+hold} {hi} {410.55n+hold} 0 435.2n 0 435.25n {hi} {440.5n+hold} {hi} {440.55n+hold} 0 455.2n 0 455.25n {hi}
+ {460.5n+hold} {hi} {460.55n+hold} 0 475.2n 0 475.25n {hi} {480.5n+hold} {hi} {480.55n+hold} 0 485.2n 0 485.25n {hi}
+ {490.5n+hold} {hi} {490.55n+hold} 0 505.2n 0 505.25n {hi} {510.5n+hold} {hi} {510.55n+hold} 0 525.2n 0 525.25n {hi}
+ {530.5n+hold} {hi} {530.55n+hold} 0 545.2n 0 545.25n {hi} {550.5n+hold} {hi} {550.55n+hold} 0 555.2n 0 555.25n {hi}
+ {560.5n+hold} {hi} {560.55n+hold} 0 575.2n 0 575.25n {hi} {580.5n+hold} {hi} {580.55n+hold} 0 595.2n 0 595.25n {hi}
+ {600.5n+hold} {hi} {600.55n+hold} 0 625.2n 0 625.25n {hi} {630.5n+hold} {hi} {630.55n+hold} 0 645.2n 0 645.25n {hi}
+ {650.5n+hold} {hi} {650.55n+hold} 0 675.2n 0 675.25n {hi} {680.5n+hold} {hi} {680.55n+hold} 0)
vdn2 dn2_in 0 pwl(0n 0 15.2n 0 15.25n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 35.2n 0 35.25n {hi} {40.5n+hold} {hi} {40.55n+hold} 0
+ 45.2n 0 45.25n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 65.2n 0 65.25n {hi} {70.5n+hold} {hi} {70.55n+hold} 0 85.2n 0
+ 85.25n {hi} {90.5n+hold} {hi} {90.55n+hold} 0 115.2n 0 115.25n {hi} {120.5n+hold} {hi} {120.55n+hold} 0 135.2n 0
+ 135.25n {hi} {140.5n+hold} {hi} {140.55n+hold} 0 155.2n 0 155.25n {hi} {160.5n+hold} {hi} {160.55n+hold} 0 165.2n 0
+ 165.25n {hi} {170.5n+hold} {hi} {170.55n+hold} 0 185.2n 0 185.25n {hi} {190.5n+hold} {hi} {190.55n+hold} 0 205.2n 0
+ 205.25n {hi} {210.5n+hold} {hi} {210.55n+hold} 0 225.2n 0 225.25n {hi} {230.5n+hold} {hi} {230.55n+hold} 0 235.2n 0
+ 235.25n {hi} {240.5n+hold} {hi} {240.55n+hold} 0 255.2n 0 255.25n {hi} {260.5n+hold} {hi} {260.55n+hold} 0 275.2n 0
+ 275.25n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 305.2n 0 305.25n {hi} {310.5n+hold} {hi} {310.55n+hold} 0 325.2n 0
+ 325.25n {hi} {330.5n+hold} {hi} {330.55n+hold} 0 345.2n 0 345.25n {hi} {350.5n+hold} {hi} {350.55n+hold} 0 375.2n 0
+ 375.25n {hi} {380.5n+hold} {hi} {380.55n+hold} 0 395.2n 0 395.25n {hi} {400.5n+hold} {hi} {400.55n+hold} 0 415.2n 0
+ 415.25n {hi} {420.5n+hold} {hi} {420.55n+hold} 0 425.2n 0 425.25n {hi} {430.5n+hold} {hi} {430.55n+hold} 0 445.2n 0
+ 445.25n {hi} {450.5n+hold} {hi} {450.55n+hold} 0 465.2n 0 465.25n {hi} {470.5n+hold} {hi} {470.55n+hold} 0 495.2n 0
+ 495.25n {hi} {500.5n+hold} {hi} {500.55n+hold} 0 515.2n 0 515.25n {hi} {520.5n+hold} {hi} {520.55n+hold} 0 535.2n 0
+ 535.25n {hi} {540.5n+hold} {hi} {540.55n+hold} 0 565.2n 0 565.25n {hi} {570.5n+hold} {hi} {570.55n+hold} 0 585.2n 0
+ 585.25n {hi} {590.5n+hold} {hi} {590.55n+hold} 0 605.2n 0 605.25n {hi} {610.5n+hold} {hi} {610.55n+hold} 0 615.2n 0
+ 615.25n {hi} {620.5n+hold} {hi} {620.55n+hold} 0 635.2n 0 635.25n {hi} {640.5n+hold} {hi} {640.55n+hold} 0 655.2n 0
+ 655.25n {hi} {660.5n+hold} {hi} {660.55n+hold} 0 665.2n 0 665.25n {hi} {670.5n+hold} {hi} {670.55n+hold} 0 795.2n 0
+ 795.25n {hi} {800.5n+hold} {hi} {800.55n+hold} 0 805.2n 0 805.25n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
vdp3 dp3_in 0 pwl(0n 0 5.2n 0 5.25n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 55.2n 0 55.25n {hi} {60.5n+hold} {hi} {60.55n+hold} 0 75.2n 0
+ 75.25n {hi} {80.5n+hold} {hi} {80.55n+hold} 0 125.2n 0 125.25n {hi} {130.5n+hold} {hi} {130.55n+hold} 0 145.2n 0
+ 145.25n {hi} {150.5n+hold} {hi} {150.55n+hold} 0 195.2n 0 195.25n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 245.2n 0
+ 245.25n {hi} {250.5n+hold} {hi} {250.55n+hold} 0 265.2n 0 265.25n {hi} {270.5n+hold} {hi} {270.55n+hold} 0 315.2n 0
+ 315.25n {hi} {320.5n+hold} {hi} {320.55n+hold} 0 335.2n 0 335.25n {hi} {340.5n+hold} {hi} {340.55n+hold} 0 385.2n 0
+ 385.25n {hi} {390.5n+hold} {hi} {390.55n+hold} 0 455.2n 0 455.25n {hi} {460.5n+hold} {hi} {460.55n+hold} 0 505.2n 0
+ 505.25n {hi} {510.5n+hold} {hi} {510.55n+hold} 0 525.2n 0 525.25n {hi} {530.5n+hold} {hi} {530.55n+hold} 0 575.2n 0
+ 575.25n {hi} {580.5n+hold} {hi} {580.55n+hold} 0 595.2n 0 595.25n {hi} {600.5n+hold} {hi} {600.55n+hold} 0 655.2n 0
+ 655.25n {hi} {660.5n+hold} {hi} {660.55n+hold} 0 665.2n 0 665.25n {hi} {670.5n+hold} {hi} {670.55n+hold} 0)
vdn3 dn3_in 0 pwl(0n 0 15.2n 0 15.25n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 25.2n 0 25.25n {hi} {30.5n+hold} {hi} {30.55n+hold} 0
+ 35.2n 0 35.25n {hi} {40.5n+hold} {hi} {40.55n+hold} 0 45.2n 0 45.25n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 65.2n 0
+ 65.25n {hi} {70.5n+hold} {hi} {70.55n+hold} 0 85.2n 0 85.25n {hi} {90.5n+hold} {hi} {90.55n+hold} 0 95.2n 0 95.25n {hi}
+ {100.5n+hold} {hi} {100.55n+hold} 0 105.2n 0 105.25n {hi} {110.5n+hold} {hi} {110.55n+hold} 0 115.2n 0 115.25n {hi}
+ {120.5n+hold} {hi} {120.55n+hold} 0 135.2n 0 135.25n {hi} {140.5n+hold} {hi} {140.55n+hold} 0 155.2n 0 155.25n {hi}
+ {160.5n+hold} {hi} {160.55n+hold} 0 165.2n 0 165.25n {hi} {170.5n+hold} {hi} {170.55n+hold} 0 175.2n 0 175.25n {hi}
+ {180.5n+hold} {hi} {180.55n+hold} 0 185.2n 0 185.25n {hi} {190.5n+hold} {hi} {190.55n+hold} 0 205.2n 0 205.25n {hi}
+ {210.5n+hold} {hi} {210.55n+hold} 0 215.2n 0 215.25n {hi} {220.5n+hold} {hi} {220.55n+hold} 0 225.2n 0 225.25n {hi}
+ {230.5n+hold} {hi} {230.55n+hold} 0 235.2n 0 235.25n {hi} {240.5n+hold} {hi} {240.55n+hold} 0 255.2n 0 255.25n {hi}
+ {260.5n+hold} {hi} {260.55n+hold} 0 275.2n 0 275.25n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 285.2n 0 285.25n {hi}
+ {290.5n+hold} {hi} {290.55n+hold} 0 295.2n 0 295.25n {hi} {300.5n+hold} {hi} {300.55n+hold} 0 305.2n 0 305.25n {hi}
+ {310.5n+hold} {hi} {310.55n+hold} 0 325.2n 0 325.25n {hi} {330.5n+hold} {hi} {330.55n+hold} 0 345.2n 0 345.25n {hi}
+ {350.5n+hold} {hi} {350.55n+hold} 0 355.2n 0 355.25n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 365.2n 0 365.25n {hi}
+ {370.5n+hold} {hi} {370.55n+hold} 0 375.2n 0 375.25n {hi} {380.5n+hold} {hi} {380.55n+hold} 0 395.2n 0 395.25n {hi}
+ {400.5n+hold} {hi} {400.55n+hold} 0 405.2n 0 405.25n {hi} {410.5n+hold} {hi} {410.55n+hold} 0 415.2n 0 415.25n {hi}
+ {420.5n+hold} {hi} {420.55n+hold} 0 425.2n 0 425.25n {hi} {430.5n+hold} {hi} {430.55n+hold} 0 435.2n 0 435.25n {hi}
+ {440.5n+hold} {hi} {440.55n+hold} 0 445.2n 0 445.25n {hi} {450.5n+hold} {hi} {450.55n+hold} 0 465.2n 0 465.25n {hi}
+ {470.5n+hold} {hi} {470.55n+hold} 0 475.2n 0 475.25n {hi} {480.5n+hold} {hi} {480.55n+hold} 0 485.2n 0 485.25n {hi}
+ {490.5n+hold} {hi} {490.55n+hold} 0 495.2n 0 495.25n {hi} {500.5n+hold} {hi} {500.55n+hold} 0 515.2n 0 515.25n {hi}
+ {520.5n+hold} {hi} {520.55n+hold} 0 535.2n 0 535.25n {hi} {540.5n+hold} {hi} {540.55n+hold} 0 545.2n 0 545.25n {hi}
+ {550.5n+hold} {hi} {550.55n+hold} 0 555.2n 0 555.25n {hi} {560.5n+hold} {hi} {560.55n+hold} 0 565.2n 0 565.25n {hi}
+ {570.5n+hold} {hi} {570.55n+hold} 0 585.2n 0 585.25n {hi} {590.5n+hold} {hi} {590.55n+hold} 0 605.2n 0 605.25n {hi}
+ {610.5n+hold} {hi} {610.55n+hold} 0 615.2n 0 615.25n {hi} {620.5n+hold} {hi} {620.55n+hold} 0 625.2n 0 625.25n {hi}
+ {630.5n+hold} {hi} {630.55n+hold} 0 635.2n 0 635.25n {hi} {640.5n+hold} {hi} {640.55n+hold} 0 645.2n 0 645.25n {hi}
+ {650.5n+hold} {hi} {650.55n+hold} 0 675.2n 0 675.25n {hi} {680.5n+hold} {hi} {680.55n+hold} 0 795.2n 0 795.25n {hi}
+ {800.5n+hold} {hi} {800.55n+hold} 0 805.2n 0 805.25n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
vdp4 dp4_in 0 pwl(0n 0 6.8n 0 6.85n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 16.8n 0 16.85n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 26.8n 0
+ 26.85n {hi} {30.5n+hold} {hi} {30.55n+hold} 0 36.8n 0 36.85n {hi} {40.5n+hold} {hi} {40.55n+hold} 0 76.8n 0 76.85n {hi}
+ {80.5n+hold} {hi} {80.55n+hold} 0 126.8n 0 126.85n {hi} {130.5n+hold} {hi} {130.55n+hold} 0 166.8n 0 166.85n {hi}
+ {170.5n+hold} {hi} {170.55n+hold} 0 176.8n 0 176.85n {hi} {180.5n+hold} {hi} {180.55n+hold} 0 186.8n 0 186.85n {hi}
+ {190.5n+hold} {hi} {190.55n+hold} 0 196.8n 0 196.85n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 206.8n 0 206.85n {hi}
+ {210.5n+hold} {hi} {210.55n+hold} 0 216.8n 0 216.85n {hi} {220.5n+hold} {hi} {220.55n+hold} 0 226.8n 0 226.85n {hi}
+ {230.5n+hold} {hi} {230.55n+hold} 0 236.8n 0 236.85n {hi} {240.5n+hold} {hi} {240.55n+hold} 0 266.8n 0 266.85n {hi}
+ {270.5n+hold} {hi} {270.55n+hold} 0 276.8n 0 276.85n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 366.8n 0 366.85n {hi}
+ {370.5n+hold} {hi} {370.55n+hold} 0 376.8n 0 376.85n {hi} {380.5n+hold} {hi} {380.55n+hold} 0 386.8n 0 386.85n {hi}
+ {390.5n+hold} {hi} {390.55n+hold} 0 406.8n 0 406.85n {hi} {410.5n+hold} {hi} {410.55n+hold} 0 416.8n 0 416.85n {hi}
+ {420.5n+hold} {hi} {420.55n+hold} 0 426.8n 0 426.85n {hi} {430.5n+hold} {hi} {430.55n+hold} 0 436.8n 0 436.85n {hi}
+ {440.5n+hold} {hi} {440.55n+hold} 0 456.8n 0 456.85n {hi} {460.5n+hold} {hi} {460.55n+hold} 0 466.8n 0 466.85n {hi}
+ {470.5n+hold} {hi} {470.55n+hold} 0 476.8n 0 476.85n {hi} {480.5n+hold} {hi} {480.55n+hold} 0 566.8n 0 566.85n {hi}
+ {570.5n+hold} {hi} {570.55n+hold} 0 576.8n 0 576.85n {hi} {580.5n+hold} {hi} {580.55n+hold} 0 606.8n 0 606.85n {hi}
+ {610.5n+hold} {hi} {610.55n+hold} 0 616.8n 0 616.85n {hi} {620.5n+hold} {hi} {620.55n+hold} 0 626.8n 0 626.85n {hi}
+ {630.5n+hold} {hi} {630.55n+hold} 0 636.8n 0 636.85n {hi} {640.5n+hold} {hi} {640.55n+hold} 0 646.8n 0 646.85n {hi}
+ {650.5n+hold} {hi} {650.55n+hold} 0 656.8n 0 656.85n {hi} {660.5n+hold} {hi} {660.55n+hold} 0)
vdn4 dn4_in 0 pwl(0n 0 46.8n 0 46.85n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 56.8n 0 56.85n {hi} {60.5n+hold} {hi} {60.55n+hold} 0
+ 66.8n 0 66.85n {hi} {70.5n+hold} {hi} {70.55n+hold} 0 86.8n 0 86.85n {hi} {90.5n+hold} {hi} {90.55n+hold} 0 96.8n 0
+ 96.85n {hi} {100.5n+hold} {hi} {100.55n+hold} 0 106.8n 0 106.85n {hi} {110.5n+hold} {hi} {110.55n+hold} 0 116.8n 0
+ 116.85n {hi} {120.5n+hold} {hi} {120.55n+hold} 0 136.8n 0 136.85n {hi} {140.5n+hold} {hi} {140.55n+hold} 0 146.8n 0
+ 146.85n {hi} {150.5n+hold} {hi} {150.55n+hold} 0 156.8n 0 156.85n {hi} {160.5n+hold} {hi} {160.55n+hold} 0 246.8n 0
+ 246.85n {hi} {250.5n+hold} {hi} {250.55n+hold} 0 256.8n 0 256.85n {hi} {260.5n+hold} {hi} {260.55n+hold} 0 286.8n 0
+ 286.85n {hi} {290.5n+hold} {hi} {290.55n+hold} 0 296.8n 0 296.85n {hi} {300.5n+hold} {hi} {300.55n+hold} 0 306.8n 0
+ 306.85n {hi} {310.5n+hold} {hi} {310.55n+hold} 0 316.8n 0 316.85n {hi} {320.5n+hold} {hi} {320.55n+hold} 0 326.8n 0
+ 326.85n {hi} {330.5n+hold} {hi} {330.55n+hold} 0 336.8n 0 336.85n {hi} {340.5n+hold} {hi} {340.55n+hold} 0 346.8n 0
+ 346.85n {hi} {350.5n+hold} {hi} {350.55n+hold} 0 356.8n 0 356.85n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 396.8n 0
+ 396.85n {hi} {400.5n+hold} {hi} {400.55n+hold} 0 446.8n 0 446.85n {hi} {450.5n+hold} {hi} {450.55n+hold} 0 486.8n 0
+ 486.85n {hi} {490.5n+hold} {hi} {490.55n+hold} 0 496.8n 0 496.85n {hi} {500.5n+hold} {hi} {500.55n+hold} 0 506.8n 0
+ 506.85n {hi} {510.5n+hold} {hi} {510.55n+hold} 0 516.8n 0 516.85n {hi} {520.5n+hold} {hi} {520.55n+hold} 0 526.8n 0
+ 526.85n {hi} {530.5n+hold} {hi} {530.55n+hold} 0 536.8n 0 536.85n {hi} {540.5n+hold} {hi} {540.55n+hold} 0 546.8n 0
+ 546.85n {hi} {550.5n+hold} {hi} {550.55n+hold} 0 556.8n 0 556.85n {hi} {560.5n+hold} {hi} {560.55n+hold} 0 586.8n 0
+ 586.85n {hi} {590.5n+hold} {hi} {590.55n+hold} 0 596.8n 0 596.85n {hi} {600.5n+hold} {hi} {600.55n+hold} 0 666.8n 0
+ 666.85n {hi} {670.5n+hold} {hi} {670.55n+hold} 0 676.8n 0 676.85n {hi} {680.5n+hold} {hi} {680.55n+hold} 0 796.8n 0
+ 796.85n {hi} {800.5n+hold} {hi} {800.55n+hold} 0 806.8n 0 806.85n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
vdp5 dp5_in 0 pwl(0n 0 8.4n 0 8.45n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 18.4n 0 18.45n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 28.4n 0
+ 28.45n {hi} {30.5n+hold} {hi} {30.55n+hold} 0 38.4n 0 38.45n {hi} {40.5n+hold} {hi} {40.55n+hold} 0 58.4n 0 58.45n {hi}
+ {60.5n+hold} {hi} {60.55n+hold} 0 68.4n 0 68.45n {hi} {70.5n+hold} {hi} {70.55n+hold} 0 88.4n 0 88.45n {hi} {90.5n+hold} {hi}
+ {90.55n+hold} 0 98.4n 0 98.45n {hi} {100.5n+hold} {hi} {100.55n+hold} 0 108.4n 0 108.45n {hi} {110.5n+hold} {hi}
+ {110.55n+hold} 0 118.4n 0 118.45n {hi} {120.5n+hold} {hi} {120.55n+hold} 0 138.4n 0 138.45n {hi} {140.5n+hold} {hi}
+ {140.55n+hold} 0 148.4n 0 148.45n {hi} {150.5n+hold} {hi} {150.55n+hold} 0 168.4n 0 168.45n {hi} {170.5n+hold} {hi}
+ {170.55n+hold} 0 178.4n 0 178.45n {hi} {180.5n+hold} {hi} {180.55n+hold} 0 188.4n 0 188.45n {hi} {190.5n+hold} {hi}
+ {190.55n+hold} 0 198.4n 0 198.45n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 218.4n 0 218.45n {hi} {220.5n+hold} {hi}
+ {220.55n+hold} 0 228.4n 0 228.45n {hi} {230.5n+hold} {hi} {230.55n+hold} 0 248.4n 0 248.45n {hi} {250.5n+hold} {hi}
+ {250.55n+hold} 0 258.4n 0 258.45n {hi} {260.5n+hold} {hi} {260.55n+hold} 0 268.4n 0 268.45n {hi} {270.5n+hold} {hi}
+ {270.55n+hold} 0 278.4n 0 278.45n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 298.4n 0 298.45n {hi} {300.5n+hold} {hi}
+ {300.55n+hold} 0 308.4n 0 308.45n {hi} {310.5n+hold} {hi} {310.55n+hold} 0 328.4n 0 328.45n {hi} {330.5n+hold} {hi}
+ {330.55n+hold} 0 338.4n 0 338.45n {hi} {340.5n+hold} {hi} {340.55n+hold} 0 348.4n 0 348.45n {hi} {350.5n+hold} {hi}
+ {350.55n+hold} 0 358.4n 0 358.45n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 378.4n 0 378.45n {hi} {380.5n+hold} {hi}
+ {380.55n+hold} 0 388.4n 0 388.45n {hi} {390.5n+hold} {hi} {390.55n+hold} 0 408.4n 0 408.45n {hi} {410.5n+hold} {hi}
+ {410.55n+hold} 0 418.4n 0 418.45n {hi} {420.5n+hold} {hi} {420.55n+hold} 0 428.4n 0 428.45n {hi} {430.5n+hold} {hi}
+ {430.55n+hold} 0 438.4n 0 438.45n {hi} {440.5n+hold} {hi} {440.55n+hold} 0 458.4n 0 458.45n {hi} {460.5n+hold} {hi}
+ {460.55n+hold} 0 468.4n 0 468.45n {hi} {470.5n+hold} {hi} {470.55n+hold} 0 488.4n 0 488.45n {hi} {490.5n+hold} {hi}
+ {490.55n+hold} 0 498.4n 0 498.45n {hi} {500.5n+hold} {hi} {500.55n+hold} 0 508.4n 0 508.45n {hi} {510.5n+hold} {hi}
+ {510.55n+hold} 0 518.4n 0 518.45n {hi} {520.5n+hold} {hi} {520.55n+hold} 0 538.4n 0 538.45n {hi} {540.5n+hold} {hi}
+ {540.55n+hold} 0 548.4n 0 548.45n {hi} {550.5n+hold} {hi} {550.55n+hold} 0 568.4n 0 568.45n {hi} {570.5n+hold} {hi}
+ {570.55n+hold} 0 578.4n 0 578.45n {hi} {580.5n+hold} {hi} {580.55n+hold} 0 588.4n 0 588.45n {hi} {590.5n+hold} {hi}
+ {590.55n+hold} 0 598.4n 0 598.45n {hi} {600.5n+hold} {hi} {600.55n+hold} 0 618.4n 0 618.45n {hi} {620.5n+hold} {hi}
+ {620.55n+hold} 0 628.4n 0 628.45n {hi} {630.5n+hold} {hi} {630.55n+hold} 0 648.4n 0 648.45n {hi} {650.5n+hold} {hi}
+ {650.55n+hold} 0 678.4n 0 678.45n {hi} {680.5n+hold} {hi} {680.55n+hold} 0 798.4n 0 798.45n {hi} {800.5n+hold} {hi}
+ {800.55n+hold} 0 808.4n 0 808.45n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
vdn5 dn5_in 0 pwl(0n 0 48.4n 0 48.45n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 78.4n 0 78.45n {hi} {80.5n+hold} {hi} {80.55n+hold} 0
+ 128.4n 0 128.45n {hi} {130.5n+hold} {hi} {130.55n+hold} 0 158.4n 0 158.45n {hi} {160.5n+hold} {hi} {160.55n+hold} 0
+ 208.4n 0 208.45n {hi} {210.5n+hold} {hi} {210.55n+hold} 0 238.4n 0 238.45n {hi} {240.5n+hold} {hi} {240.55n+hold} 0
+ 288.4n 0 288.45n {hi} {290.5n+hold} {hi} {290.55n+hold} 0 318.4n 0 318.45n {hi} {320.5n+hold} {hi} {320.55n+hold} 0
+ 368.4n 0 368.45n {hi} {370.5n+hold} {hi} {370.55n+hold} 0 398.4n 0 398.45n {hi} {400.5n+hold} {hi} {400.55n+hold} 0
+ 448.4n 0 448.45n {hi} {450.5n+hold} {hi} {450.55n+hold} 0 478.4n 0 478.45n {hi} {480.5n+hold} {hi} {480.55n+hold} 0
+ 528.4n 0 528.45n {hi} {530.5n+hold} {hi} {530.55n+hold} 0 558.4n 0 558.45n {hi} {560.5n+hold} {hi} {560.55n+hold} 0
+ 608.4n 0 608.45n {hi} {610.5n+hold} {hi} {610.55n+hold} 0 638.4n 0 638.45n {hi} {640.5n+hold} {hi} {640.55n+hold} 0
+ 658.4n 0 658.45n {hi} {660.5n+hold} {hi} {660.55n+hold} 0 668.4n 0 668.45n {hi} {670.5n+hold} {hi} {670.55n+hold} 0)
vdp6 dp6_in 0 pwl(0n 0 8.4n 0 8.45n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 38.4n 0 38.45n {hi} {40.5n+hold} {hi} {40.55n+hold} 0 58.4n 0
+ 58.45n {hi} {60.5n+hold} {hi} {60.55n+hold} 0 68.4n 0 68.45n {hi} {70.5n+hold} {hi} {70.55n+hold} 0 88.4n 0 88.45n {hi}
+ {90.5n+hold} {hi} {90.55n+hold} 0 118.4n 0 118.45n {hi} {120.5n+hold} {hi} {120.55n+hold} 0 138.4n 0 138.45n {hi}
+ {140.5n+hold} {hi} {140.55n+hold} 0 148.4n 0 148.45n {hi} {150.5n+hold} {hi} {150.55n+hold} 0 168.4n 0 168.45n {hi}
+ {170.5n+hold} {hi} {170.55n+hold} 0 198.4n 0 198.45n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 218.4n 0 218.45n {hi}
+ {220.5n+hold} {hi} {220.55n+hold} 0 228.4n 0 228.45n {hi} {230.5n+hold} {hi} {230.55n+hold} 0 248.4n 0 248.45n {hi}
+ {250.5n+hold} {hi} {250.55n+hold} 0 278.4n 0 278.45n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 298.4n 0 298.45n {hi}
+ {300.5n+hold} {hi} {300.55n+hold} 0 308.4n 0 308.45n {hi} {310.5n+hold} {hi} {310.55n+hold} 0 328.4n 0 328.45n {hi}
+ {330.5n+hold} {hi} {330.55n+hold} 0 358.4n 0 358.45n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 378.4n 0 378.45n {hi}
+ {380.5n+hold} {hi} {380.55n+hold} 0 388.4n 0 388.45n {hi} {390.5n+hold} {hi} {390.55n+hold} 0 408.4n 0 408.45n {hi}
+ {410.5n+hold} {hi} {410.55n+hold} 0 438.4n 0 438.45n {hi} {440.5n+hold} {hi} {440.55n+hold} 0 458.4n 0 458.45n {hi}
+ {460.5n+hold} {hi} {460.55n+hold} 0 468.4n 0 468.45n {hi} {470.5n+hold} {hi} {470.55n+hold} 0 488.4n 0 488.45n {hi}
+ {490.5n+hold} {hi} {490.55n+hold} 0 518.4n 0 518.45n {hi} {520.5n+hold} {hi} {520.55n+hold} 0 538.4n 0 538.45n {hi}
+ {540.5n+hold} {hi} {540.55n+hold} 0 548.4n 0 548.45n {hi} {550.5n+hold} {hi} {550.55n+hold} 0 568.4n 0 568.45n {hi}
+ {570.5n+hold} {hi} {570.55n+hold} 0 598.4n 0 598.45n {hi} {600.5n+hold} {hi} {600.55n+hold} 0 618.4n 0 618.45n {hi}
+ {620.5n+hold} {hi} {620.55n+hold} 0 628.4n 0 628.45n {hi} {630.5n+hold} {hi} {630.55n+hold} 0 658.4n 0 658.45n {hi}
+ {660.5n+hold} {hi} {660.55n+hold} 0 668.4n 0 668.45n {hi} {670.5n+hold} {hi} {670.55n+hold} 0)
vdn6 dn6_in 0 pwl(0n 0 18.4n 0 18.45n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 28.4n 0 28.45n {hi} {30.5n+hold} {hi} {30.55n+hold} 0
+ 48.4n 0 48.45n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 78.4n 0 78.45n {hi} {80.5n+hold} {hi} {80.55n+hold} 0 98.4n 0
+ 98.45n {hi} {100.5n+hold} {hi} {100.55n+hold} 0 108.4n 0 108.45n {hi} {110.5n+hold} {hi} {110.55n+hold} 0 128.4n 0
+ 128.45n {hi} {130.5n+hold} {hi} {130.55n+hold} 0 158.4n 0 158.45n {hi} {160.5n+hold} {hi} {160.55n+hold} 0 178.4n 0
+ 178.45n {hi} {180.5n+hold} {hi} {180.55n+hold} 0 188.4n 0 188.45n {hi} {190.5n+hold} {hi} {190.55n+hold} 0 208.4n 0
+ 208.45n {hi} {210.5n+hold} {hi} {210.55n+hold} 0 238.4n 0 238.45n {hi} {240.5n+hold} {hi} {240.55n+hold} 0 258.4n 0
+ 258.45n {hi} {260.5n+hold} {hi} {260.55n+hold} 0 268.4n 0 268.45n {hi} {270.5n+hold} {hi} {270.55n+hold} 0 288.4n 0
+ 288.45n {hi} {290.5n+hold} {hi} {290.55n+hold} 0 318.4n 0 318.45n {hi} {320.5n+hold} {hi} {320.55n+hold} 0 338.4n 0
+ 338.45n {hi} {340.5n+hold} {hi} {340.55n+hold} 0 348.4n 0 348.45n {hi} {350.5n+hold} {hi} {350.55n+hold} 0 368.4n 0
+ 368.45n {hi} {370.5n+hold} {hi} {370.55n+hold} 0 398.4n 0 398.45n {hi} {400.5n+hold} {hi} {400.55n+hold} 0 418.4n 0
+ 418.45n {hi} {420.5n+hold} {hi} {420.55n+hold} 0 428.4n 0 428.45n {hi} {430.5n+hold} {hi} {430.55n+hold} 0 448.4n 0
+ 448.45n {hi} {450.5n+hold} {hi} {450.55n+hold} 0 478.4n 0 478.45n {hi} {480.5n+hold} {hi} {480.55n+hold} 0 498.4n 0
+ 498.45n {hi} {500.5n+hold} {hi} {500.55n+hold} 0 508.4n 0 508.45n {hi} {510.5n+hold} {hi} {510.55n+hold} 0 528.4n 0
+ 528.45n {hi} {530.5n+hold} {hi} {530.55n+hold} 0 558.4n 0 558.45n {hi} {560.5n+hold} {hi} {560.55n+hold} 0 578.4n 0
+ 578.45n {hi} {580.5n+hold} {hi} {580.55n+hold} 0 588.4n 0 588.45n {hi} {590.5n+hold} {hi} {590.55n+hold} 0 608.4n 0
+ 608.45n {hi} {610.5n+hold} {hi} {610.55n+hold} 0 638.4n 0 638.45n {hi} {640.5n+hold} {hi} {640.55n+hold} 0 648.4n 0
+ 648.45n {hi} {650.5n+hold} {hi} {650.55n+hold} 0 678.4n 0 678.45n {hi} {680.5n+hold} {hi} {680.55n+hold} 0 798.4n 0
+ 798.45n {hi} {800.5n+hold} {hi} {800.55n+hold} 0 808.4n 0 808.45n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
vdp7 dp7_in 0 pwl(0n 0 8.4n 0 8.45n {hi} {10.5n+hold} {hi} {10.55n+hold} 0 38.4n 0 38.45n {hi} {40.5n+hold} {hi} {40.55n+hold} 0 88.4n 0
+ 88.45n {hi} {90.5n+hold} {hi} {90.55n+hold} 0 118.4n 0 118.45n {hi} {120.5n+hold} {hi} {120.55n+hold} 0 168.4n 0
+ 168.45n {hi} {170.5n+hold} {hi} {170.55n+hold} 0 198.4n 0 198.45n {hi} {200.5n+hold} {hi} {200.55n+hold} 0 248.4n 0
+ 248.45n {hi} {250.5n+hold} {hi} {250.55n+hold} 0 278.4n 0 278.45n {hi} {280.5n+hold} {hi} {280.55n+hold} 0 328.4n 0
+ 328.45n {hi} {330.5n+hold} {hi} {330.55n+hold} 0 358.4n 0 358.45n {hi} {360.5n+hold} {hi} {360.55n+hold} 0 408.4n 0
+ 408.45n {hi} {410.5n+hold} {hi} {410.55n+hold} 0 438.4n 0 438.45n {hi} {440.5n+hold} {hi} {440.55n+hold} 0 488.4n 0
+ 488.45n {hi} {490.5n+hold} {hi} {490.55n+hold} 0 518.4n 0 518.45n {hi} {520.5n+hold} {hi} {520.55n+hold} 0 568.4n 0
+ 568.45n {hi} {570.5n+hold} {hi} {570.55n+hold} 0 598.4n 0 598.45n {hi} {600.5n+hold} {hi} {600.55n+hold} 0 648.4n 0
+ 648.45n {hi} {650.5n+hold} {hi} {650.55n+hold} 0 678.4n 0 678.45n {hi} {680.5n+hold} {hi} {680.55n+hold} 0)
vdn7 dn7_in 0 pwl(0n 0 18.4n 0 18.45n {hi} {20.5n+hold} {hi} {20.55n+hold} 0 28.4n 0 28.45n {hi} {30.5n+hold} {hi} {30.55n+hold} 0
+ 48.4n 0 48.45n {hi} {50.5n+hold} {hi} {50.55n+hold} 0 58.4n 0 58.45n {hi} {60.5n+hold} {hi} {60.55n+hold} 0 68.4n 0
+ 68.45n {hi} {70.5n+hold} {hi} {70.55n+hold} 0 78.4n 0 78.45n {hi} {80.5n+hold} {hi} {80.55n+hold} 0 98.4n 0 98.45n {hi}
+ {100.5n+hold} {hi} {100.55n+hold} 0 108.4n 0 108.45n {hi} {110.5n+hold} {hi} {110.55n+hold} 0 128.4n 0 128.45n {hi}
+ {130.5n+hold} {hi} {130.55n+hold} 0 138.4n 0 138.45n {hi} {140.5n+hold} {hi} {140.55n+hold} 0 148.4n 0 148.45n {hi}
+ {150.5n+hold} {hi} {150.55n+hold} 0 158.4n 0 158.45n {hi} {160.5n+hold} {hi} {160.55n+hold} 0 178.4n 0 178.45n {hi}
+ {180.5n+hold} {hi} {180.55n+hold} 0 188.4n 0 188.45n {hi} {190.5n+hold} {hi} {190.55n+hold} 0 208.4n 0 208.45n {hi}
+ {210.5n+hold} {hi} {210.55n+hold} 0 218.4n 0 218.45n {hi} {220.5n+hold} {hi} {220.55n+hold} 0 228.4n 0 228.45n {hi}
+ {230.5n+hold} {hi} {230.55n+hold} 0 238.4n 0 238.45n {hi} {240.5n+hold} {hi} {240.55n+hold} 0 258.4n 0 258.45n {hi}
+ {260.5n+hold} {hi} {260.55n+hold} 0 268.4n 0 268.45n {hi} {270.5n+hold} {hi} {270.55n+hold} 0 288.4n 0 288.45n {hi}
+ {290.5n+hold} {hi} {290.55n+hold} 0 298.4n 0 298.45n {hi} {300.5n+hold} {hi} {300.55n+hold} 0 308.4n 0 308.45n {hi}
+ {310.5n+hold} {hi} {310.55n+hold} 0 318.4n 0 318.45n {hi} {320.5n+hold} {hi} {320.55n+hold} 0 338.4n 0 338.45n {hi}
+ {340.5n+hold} {hi} {340.55n+hold} 0 348.4n 0 348.45n {hi} {350.5n+hold} {hi} {350.55n+hold} 0 368.4n 0 368.45n {hi}
+ {370.5n+hold} {hi} {370.55n+hold} 0 378.4n 0 378.45n {hi} {380.5n+hold} {hi} {380.55n+hold} 0 388.4n 0 388.45n {hi}
+ {390.5n+hold} {hi} {390.55n+hold} 0 398.4n 0 398.45n {hi} {400.5n+hold} {hi} {400.55n+hold} 0 418.4n 0 418.45n {hi}
+ {420.5n+hold} {hi} {420.55n+hold} 0 428.4n 0 428.45n {hi} {430.5n+hold} {hi} {430.55n+hold} 0 448.4n 0 448.45n {hi}
+ {450.5n+hold} {hi} {450.55n+hold} 0 458.4n 0 458.45n {hi} {460.5n+hold} {hi} {460.55n+hold} 0 468.4n 0 468.45n {hi}
+ {470.5n+hold} {hi} {470.55n+hold} 0 478.4n 0 478.45n {hi} {480.5n+hold} {hi} {480.55n+hold} 0 498.4n 0 498.45n {hi}
+ {500.5n+hold} {hi} {500.55n+hold} 0 508.4n 0 508.45n {hi} {510.5n+hold} {hi} {510.55n+hold} 0 528.4n 0 528.45n {hi}
+ {530.5n+hold} {hi} {530.55n+hold} 0 538.4n 0 538.45n {hi} {540.5n+hold} {hi} {540.55n+hold} 0 548.4n 0 548.45n {hi}
+ {550.5n+hold} {hi} {550.55n+hold} 0 558.4n 0 558.45n {hi} {560.5n+hold} {hi} {560.55n+hold} 0 578.4n 0 578.45n {hi}
+ {580.5n+hold} {hi} {580.55n+hold} 0 588.4n 0 588.45n {hi} {590.5n+hold} {hi} {590.55n+hold} 0 608.4n 0 608.45n {hi}
+ {610.5n+hold} {hi} {610.55n+hold} 0 618.4n 0 618.45n {hi} {620.5n+hold} {hi} {620.55n+hold} 0 628.4n 0 628.45n {hi}
+ {630.5n+hold} {hi} {630.55n+hold} 0 638.4n 0 638.45n {hi} {640.5n+hold} {hi} {640.55n+hold} 0 658.4n 0 658.45n {hi}
+ {660.5n+hold} {hi} {660.55n+hold} 0 668.4n 0 668.45n {hi} {670.5n+hold} {hi} {670.55n+hold} 0 798.4n 0 798.45n {hi}
+ {800.5n+hold} {hi} {800.55n+hold} 0 808.4n 0 808.45n {hi} {810.5n+hold} {hi} {810.55n+hold} 0)
rdp0 dp0_in dp0 50
rdn0 dn0_in dn0 50
rdp1 dp1_in dp1 50
rdn1 dn1_in dn1 50
rdp2 dp2_in dp2 50
rdn2 dn2_in dn2 50
rdp3 dp3_in dp3 50
rdn3 dn3_in dn3 50
rdp4 dp4_in dp4 50
rdn4 dn4_in dn4 50
rdp5 dp5_in dp5 50
rdn5 dn5_in dn5 50
rdp6 dp6_in dp6 50
rdn6 dn6_in dn6 50
rdp7 dp7_in dp7 50
rdn7 dn7_in dn7 50

* ENCODER
xenc ck dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 d5 d4 d3 d2 d1 d0 vddd 0 enc

* LOADS
* Each output drives one logic gate.
cl_d0 d0 0 5f
cl_d1 d1 0 5f
cl_d2 d2 0 5f
cl_d3 d3 0 5f
cl_d4 d4 0 5f
cl_d5 d5 0 5f

.control
set noaskquit

* RUN
save ck vddd d5 d4 d3 d2 d1 d0 xenc.p
save dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7
tran 10p 820n 0 100p
linearize
let step = time[1] - time[0]
let nper = 81
compose kinds values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 2 3 1 1
let vsup = mean(v(vddd))
let vh = vsup/2

* REFERENCE
* Decisions at 9.9 ns of each period give the code that the next rising edge of ck registers.
let s = vector(nper)
let m1 = vector(nper)
let m0 = vector(nper)
let r = vector(nper)
let f1 = vector(nper)
let f0 = vector(nper)
let n = 0
while n lt nper
  let idx = floor((n*10n + 9.9n)/step + 0.5)
  let b1 = v(dp1)[idx] gt vh
  let b2 = v(dp2)[idx] gt vh
  let b3 = v(dp3)[idx] gt vh
  let b5 = v(dp5)[idx] gt vh
  let b6 = v(dp6)[idx] gt vh
  let b7 = v(dp7)[idx] gt vh
  let s[n] = v(dp0)[idx] gt vh
  let r[n] = v(dp4)[idx] gt vh
  let m1[n] = b2
  let m0[n] = max(b1*(1 - b2), b3)
  let f1[n] = b6
  let f0[n] = max(b5*(1 - b6), b7)
  let n = n + 1
end
let x = abs(s - r)
let e5 = s
let e4 = s*m1 + (1 - s)*(1 - m1)
let e3 = s*m0 + (1 - s)*(1 - m0)
let e2 = s*r + (1 - s)*(1 - r)
let e1 = f1 + x - 2*x*f1
let e0 = f0 + x - 2*x*f0
let expect = 32*e5 + 16*e4 + 8*e3 + 4*e2 + 2*e1 + e0

* CODE CHECK
* A period whose ck rises registers the conversion before it; power-down periods must hold it.
let wrong = 0
let checked = 0
let held = -1
let cko = 0
let n = 1
while n le nper
  let kind = 1
  if n lt nper
    let kind = kinds[n]
  end
  if kind ne 2
    let newheld = -1
    if kinds[n - 1] eq 1
      let newheld = expect[n - 1]
    end
    if newheld ge 0
      let idx = floor((n*10n + 2n)/step + 0.5)
      let got = 0
      let wt = 1
      foreach b 0 1 2 3 4 5
        let got = got + wt*(v(d$b)[idx] gt vh)
        let wt = 2*wt
      end
      let checked = checked + 1
      if got ne newheld
        let wrong = wrong + 1
        echo "wrong code at period $&n: $&got, expected $&newheld"
      end
      if (held ge 0) & (got eq newheld)
        let tlo = n*10n
        let thi = tlo + 1.5n
        meas tran tck when v(ck)=vh rise=1 from=$&tlo to=$&thi > /dev/null
        let wt = 1
        foreach b 0 1 2 3 4 5
          let ob = floor(held/wt) - 2*floor(held/(2*wt))
          let nb = floor(newheld/wt) - 2*floor(newheld/(2*wt))
          if ob ne nb
            meas tran td when v(d$b)=vh cross=1 from=$&tck to=$&thi > /dev/null
            let cko = max(cko, td - tck)
          end
          let wt = 2*wt
        end
      end
    end
    let held = newheld
  else
    if held ge 0
      foreach toff 2n 7n
        let idx = floor((n*10n + $toff)/step + 0.5)
        let got = 0
        let wt = 1
        foreach b 0 1 2 3 4 5
          let got = got + wt*(v(d$b)[idx] gt vh)
          let wt = 2*wt
        end
        let checked = checked + 1
        if got ne held
          let wrong = wrong + 1
          echo "code lost in power-down, period $&n: $&got, expected $&held"
        end
      end
    end
  end
  let n = n + 1
end
let cko = cko*1e12
echo "codes_checked = $&checked"
echo "wrong_codes = $&wrong"
echo "clock_to_output_ps = $&cko"

* WRITE PULSE
* The latches close before the decisions start to reset.
let pw = 1
let hm = 1
let rails = v(dp0) + v(dn0) + v(dp4) + v(dn4)
let n = 1
while n lt 60
  let tlo = n*10n
  let thi = tlo + 2.5n
  meas tran pr when v(xenc.p)=vh rise=1 from=$&tlo to=$&thi > /dev/null
  meas tran pf when v(xenc.p)=vh fall=1 from=$&tlo to=$&thi > /dev/null
  meas tran rf when rails=1.5*vsup fall=1 from=$&tlo to=$&thi > /dev/null
  let pw = min(pw, pf - pr)
  let hm = min(hm, rf - pf)
  let n = n + 1
end
let pw = pw*1e12
let hm = hm*1e12
echo "pulse_width_ps = $&pw"
echo "hold_margin_ps = $&hm"
.endc
.end
