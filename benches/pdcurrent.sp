analog supply current in power-down
.include $ROOT/spice/seq.spice
.include $ROOT/spice/enc.spice
.include $ROOT/spice/cmp_array.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/adc_core.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* BENCH CLOCKS, RUNNING THROUGH POWER-DOWN
vclk_s clk_s_src 0 pulse(0 {vddd} 2n 50p 50p 1.95n 10n)
rclk_s clk_s_src clk_s 50
vclk_cs clk_cs_src 0 pulse(0 {vddd} 4.7n 50p 50p 7.75n 10n)
rclk_cs clk_cs_src clk_cs 50
vclk_cf clk_cf_src 0 pulse(0 {vddd} 6.6n 50p 50p 5.85n 10n)
rclk_cf clk_cf_src clk_cf 50
vclk_fs clk_fs_src 0 pulse(0 {vddd} 8.7n 50p 50p 3.75n 10n)
rclk_fs clk_fs_src clk_fs 50
vclk_ff clk_ff_src 0 pulse(0 {vddd} 10.7n 50p 50p 1.75n 10n)
rclk_ff clk_ff_src clk_ff 50

* MODE, INPUT AND TRIM (CODE 16)
vpd pd_src 0 {vddd}
rpd pd_src pd 50
vcal cal_src 0 0
rcal cal_src cal 50
vthr thr_src 0 0
rthr2 thr_src thr2 50
rthr1 thr_src thr1 50
rthr0 thr_src thr0 50
vinp inp_src 0 {vdd/2}
rinp inp_src inp 50
vinn inn_src 0 {vdd/2}
rinn inn_src inn 50

xadc vdda vssa vddd inp inn clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ vddd vssa vssa vssa vssa vssa vddd vddd vddd vddd
+ dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0
+ d5 d4 d3 d2 d1 d0
+ adc_core

* OUTPUT LOADS
xload_p0 dl0 d0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xload_n0 dl0 d0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xload_p1 dl1 d1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xload_n1 dl1 d1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xload_p2 dl2 d2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xload_n2 dl2 d2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xload_p3 dl3 d3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xload_n3 dl3 d3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xload_p4 dl4 d4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xload_n4 dl4 d4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xload_p5 dl5 d5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xload_n5 dl5 d5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.save i(vdda) i(vddd)
.control
tran 50p 102n
meas tran iavg avg i(vdda) from=42n to=102n
meas tran iavg_d avg i(vddd) from=42n to=102n
let idd_ua = -iavg*1e6
let iddd_ua = -iavg_d*1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
quit
.endc
.end
