* Sequencer check: move code, calibration states, power-down and timing

.include header.spice
.include ../../netlist/inv_1.spice
.include ../../netlist/inv_2.spice
.include ../../netlist/inv_4.spice
.include ../../netlist/inv_8.spice
.include ../../netlist/inv_32.spice
.include ../../netlist/nand2_1.spice
.include ../../netlist/nand2_2.spice
.include ../../netlist/nand2_4.spice
.include ../../netlist/nand2_6.spice
.include ../../netlist/nand3_4.spice
.include ../../netlist/nor2_1.spice
.include ../../netlist/nor2_2.spice
.include ../../netlist/nor2_8.spice
.include ../../netlist/nor3_1.spice
.include ../../netlist/aoi21_2.spice
.include ../../netlist/aoi21_4.spice
.include ../../netlist/aoi22_2.spice
.include ../../netlist/aoi22_4.spice
.include ../../netlist/oai21_2.spice
.include ../../netlist/oai21_4.spice
.include ../../netlist/oai211_4.spice
.include ../../netlist/tinv_1.spice
.include ../../netlist/tiehi.spice
.include ../../netlist/tg_1.spice
.include ../../../spice/seq.spice

.param edge=50p hi={vddd}

* SUPPLY
vddd vddd 0 {vddd}

* CLOCKS
vclk_s clk_s_in 0 pulse(0 {hi} 0 {edge} {edge} {2.5n-edge} 10n)
vclk_cs clk_cs_in 0 pulse({hi} 0 0.5n {edge} {edge} {2.8n-edge} 10n)
vclk_cf clk_cf_in 0 pulse({hi} 0 0.5n {edge} {edge} {4.4n-edge} 10n)
vclk_fs clk_fs_in 0 pulse({hi} 0 0.5n {edge} {edge} {6n-edge} 10n)
vclk_ff clk_ff_in 0 pulse({hi} 0 0.5n {edge} {edge} {7.6n-edge} 10n)
rclk_s clk_s_in clk_s 50
rclk_cs clk_cs_in clk_cs 50
rclk_cf clk_cf_in clk_cf 50
rclk_fs clk_fs_in clk_fs 50
rclk_ff clk_ff_in clk_ff 50

* MODE
* One period each: 16 conversions covering s, m and r, calibration states 0 to 4, power-down with
* the decisions reset, with stale decisions and together with cal, then two conversions after wake.
vpd pd_in 0 pwl(0n 0 211n 0 211.05n {hi} 241n {hi} 241.05n 0)
vcal cal_in 0 pwl(0n 0 161n 0 161.05n {hi} 211n {hi} 211.05n 0 231n 0 231.05n {hi} 241n {hi} 241.05n 0)
vthr2 thr2_in 0 pwl(0n 0 201n 0 201.05n {hi} 211n {hi} 211.05n 0)
vthr1 thr1_in 0 pwl(0n 0 181n 0 181.05n {hi} 201n {hi} 201.05n 0 231n 0 231.05n {hi})
vthr0 thr0_in 0 pwl(0n 0 171n 0 171.05n {hi} 181n {hi} 181.05n 0 191n 0 191.05n {hi} 201n {hi} 201.05n 0)
rpd pd_in pd 50
rcal cal_in cal 50
rthr2 thr2_in thr2 50
rthr1 thr1_in thr1 50
rthr0 thr0_in thr0 50

* DECISIONS
* Each rail rises 0.3 ns after its strobe and falls 0.1 ns after the strobes fall.
vdp0 dp0_in 0 pwl(0n 0 3.6n 0 3.65n {hi} 10.6n {hi} 10.65n 0 13.6n 0 13.65n {hi} 20.6n {hi} 20.65n 0 33.6n 0
+ 33.65n {hi} 40.6n {hi} 40.65n 0 53.6n 0 53.65n {hi} 60.6n {hi} 60.65n 0 83.6n 0 83.65n {hi}
+ 90.6n {hi} 90.65n 0 103.6n 0 103.65n {hi} 110.6n {hi} 110.65n 0 123.6n 0 123.65n {hi}
+ 130.6n {hi} 130.65n 0 143.6n 0 143.65n {hi} 150.6n {hi} 150.65n 0 173.6n 0 173.65n {hi}
+ 180.6n {hi} 180.65n 0 183.6n 0 183.65n {hi} 190.6n {hi} 190.65n 0 203.6n 0 203.65n {hi}
+ 210.6n {hi} 210.65n 0 223.6n 0 223.65n {hi} 230.6n {hi} 230.65n 0 253.6n 0 253.65n {hi}
+ 260.6n {hi} 260.65n 0)
vdn0 dn0_in 0 pwl(0n 0 23.6n 0 23.65n {hi} 30.6n {hi} 30.65n 0 43.6n 0 43.65n {hi} 50.6n {hi} 50.65n 0
+ 63.6n 0 63.65n {hi} 70.6n {hi} 70.65n 0 73.6n 0 73.65n {hi} 80.6n {hi} 80.65n 0 93.6n 0
+ 93.65n {hi} 100.6n {hi} 100.65n 0 113.6n 0 113.65n {hi} 120.6n {hi} 120.65n 0 133.6n 0
+ 133.65n {hi} 140.6n {hi} 140.65n 0 153.6n 0 153.65n {hi} 160.6n {hi} 160.65n 0 163.6n 0
+ 163.65n {hi} 170.6n {hi} 170.65n 0 193.6n 0 193.65n {hi} 200.6n {hi} 200.65n 0 233.6n 0
+ 233.65n {hi} 240.6n {hi} 240.65n 0 243.6n 0 243.65n {hi} 250.6n {hi} 250.65n 0)
vdp1 dp1_in 0 pwl(0n 0 15.2n 0 15.25n {hi} 20.6n {hi} 20.65n 0 25.2n 0 25.25n {hi} 30.6n {hi} 30.65n 0
+ 35.2n 0 35.25n {hi} 40.6n {hi} 40.65n 0 55.2n 0 55.25n {hi} 60.6n {hi} 60.65n 0 65.2n 0
+ 65.25n {hi} 70.6n {hi} 70.65n 0 75.2n 0 75.25n {hi} 80.6n {hi} 80.65n 0 105.2n 0
+ 105.25n {hi} 110.6n {hi} 110.65n 0 115.2n 0 115.25n {hi} 120.6n {hi} 120.65n 0 125.2n 0
+ 125.25n {hi} 130.6n {hi} 130.65n 0 135.2n 0 135.25n {hi} 140.6n {hi} 140.65n 0 145.2n 0
+ 145.25n {hi} 150.6n {hi} 150.65n 0 155.2n 0 155.25n {hi} 160.6n {hi} 160.65n 0 165.2n 0
+ 165.25n {hi} 170.6n {hi} 170.65n 0 185.2n 0 185.25n {hi} 190.6n {hi} 190.65n 0 195.2n 0
+ 195.25n {hi} 200.6n {hi} 200.65n 0 205.2n 0 205.25n {hi} 210.6n {hi} 210.65n 0 225.2n 0
+ 225.25n {hi} 230.6n {hi} 230.65n 0 235.2n 0 235.25n {hi} 240.6n {hi} 240.65n 0 245.2n 0
+ 245.25n {hi} 250.6n {hi} 250.65n 0 255.2n 0 255.25n {hi} 260.6n {hi} 260.65n 0)
vdn1 dn1_in 0 pwl(0n 0 5.2n 0 5.25n {hi} 10.6n {hi} 10.65n 0 45.2n 0 45.25n {hi} 50.6n {hi} 50.65n 0 85.2n 0
+ 85.25n {hi} 90.6n {hi} 90.65n 0 95.2n 0 95.25n {hi} 100.6n {hi} 100.65n 0 175.2n 0
+ 175.25n {hi} 180.6n {hi} 180.65n 0)
vdp2 dp2_in 0 pwl(0n 0 25.2n 0 25.25n {hi} 30.6n {hi} 30.65n 0 35.2n 0 35.25n {hi} 40.6n {hi} 40.65n 0
+ 55.2n 0 55.25n {hi} 60.6n {hi} 60.65n 0 75.2n 0 75.25n {hi} 80.6n {hi} 80.65n 0 125.2n 0
+ 125.25n {hi} 130.6n {hi} 130.65n 0 135.2n 0 135.25n {hi} 140.6n {hi} 140.65n 0 145.2n 0
+ 145.25n {hi} 150.6n {hi} 150.65n 0 155.2n 0 155.25n {hi} 160.6n {hi} 160.65n 0 165.2n 0
+ 165.25n {hi} 170.6n {hi} 170.65n 0 185.2n 0 185.25n {hi} 190.6n {hi} 190.65n 0 205.2n 0
+ 205.25n {hi} 210.6n {hi} 210.65n 0 225.2n 0 225.25n {hi} 230.6n {hi} 230.65n 0 235.2n 0
+ 235.25n {hi} 240.6n {hi} 240.65n 0 245.2n 0 245.25n {hi} 250.6n {hi} 250.65n 0 255.2n 0
+ 255.25n {hi} 260.6n {hi} 260.65n 0)
vdn2 dn2_in 0 pwl(0n 0 5.2n 0 5.25n {hi} 10.6n {hi} 10.65n 0 15.2n 0 15.25n {hi} 20.6n {hi} 20.65n 0 45.2n 0
+ 45.25n {hi} 50.6n {hi} 50.65n 0 65.2n 0 65.25n {hi} 70.6n {hi} 70.65n 0 85.2n 0 85.25n {hi}
+ 90.6n {hi} 90.65n 0 95.2n 0 95.25n {hi} 100.6n {hi} 100.65n 0 105.2n 0 105.25n {hi}
+ 110.6n {hi} 110.65n 0 115.2n 0 115.25n {hi} 120.6n {hi} 120.65n 0 175.2n 0 175.25n {hi}
+ 180.6n {hi} 180.65n 0 195.2n 0 195.25n {hi} 200.6n {hi} 200.65n 0)
vdp3 dp3_in 0 pwl(0n 0 35.2n 0 35.25n {hi} 40.6n {hi} 40.65n 0 75.2n 0 75.25n {hi} 80.6n {hi} 80.65n 0
+ 145.2n 0 145.25n {hi} 150.6n {hi} 150.65n 0 155.2n 0 155.25n {hi} 160.6n {hi} 160.65n 0
+ 165.2n 0 165.25n {hi} 170.6n {hi} 170.65n 0 205.2n 0 205.25n {hi} 210.6n {hi} 210.65n 0
+ 235.2n 0 235.25n {hi} 240.6n {hi} 240.65n 0 245.2n 0 245.25n {hi} 250.6n {hi} 250.65n 0)
vdn3 dn3_in 0 pwl(0n 0 5.2n 0 5.25n {hi} 10.6n {hi} 10.65n 0 15.2n 0 15.25n {hi} 20.6n {hi} 20.65n 0 25.2n 0
+ 25.25n {hi} 30.6n {hi} 30.65n 0 45.2n 0 45.25n {hi} 50.6n {hi} 50.65n 0 55.2n 0 55.25n {hi}
+ 60.6n {hi} 60.65n 0 65.2n 0 65.25n {hi} 70.6n {hi} 70.65n 0 85.2n 0 85.25n {hi} 90.6n {hi}
+ 90.65n 0 95.2n 0 95.25n {hi} 100.6n {hi} 100.65n 0 105.2n 0 105.25n {hi} 110.6n {hi}
+ 110.65n 0 115.2n 0 115.25n {hi} 120.6n {hi} 120.65n 0 125.2n 0 125.25n {hi} 130.6n {hi}
+ 130.65n 0 135.2n 0 135.25n {hi} 140.6n {hi} 140.65n 0 175.2n 0 175.25n {hi} 180.6n {hi}
+ 180.65n 0 185.2n 0 185.25n {hi} 190.6n {hi} 190.65n 0 195.2n 0 195.25n {hi} 200.6n {hi}
+ 200.65n 0 225.2n 0 225.25n {hi} 230.6n {hi} 230.65n 0 255.2n 0 255.25n {hi} 260.6n {hi}
+ 260.65n 0)
vdp4 dp4_in 0 pwl(0n 0 16.8n 0 16.85n {hi} 20.6n {hi} 20.65n 0 46.8n 0 46.85n {hi} 50.6n {hi} 50.65n 0
+ 56.8n 0 56.85n {hi} 60.6n {hi} 60.65n 0 76.8n 0 76.85n {hi} 80.6n {hi} 80.65n 0 86.8n 0
+ 86.85n {hi} 90.6n {hi} 90.65n 0 116.8n 0 116.85n {hi} 120.6n {hi} 120.65n 0 136.8n 0
+ 136.85n {hi} 140.6n {hi} 140.65n 0 146.8n 0 146.85n {hi} 150.6n {hi} 150.65n 0 166.8n 0
+ 166.85n {hi} 170.6n {hi} 170.65n 0 186.8n 0 186.85n {hi} 190.6n {hi} 190.65n 0 226.8n 0
+ 226.85n {hi} 230.6n {hi} 230.65n 0 246.8n 0 246.85n {hi} 250.6n {hi} 250.65n 0)
vdn4 dn4_in 0 pwl(0n 0 6.8n 0 6.85n {hi} 10.6n {hi} 10.65n 0 26.8n 0 26.85n {hi} 30.6n {hi} 30.65n 0 36.8n 0
+ 36.85n {hi} 40.6n {hi} 40.65n 0 66.8n 0 66.85n {hi} 70.6n {hi} 70.65n 0 96.8n 0 96.85n {hi}
+ 100.6n {hi} 100.65n 0 106.8n 0 106.85n {hi} 110.6n {hi} 110.65n 0 126.8n 0 126.85n {hi}
+ 130.6n {hi} 130.65n 0 156.8n 0 156.85n {hi} 160.6n {hi} 160.65n 0 176.8n 0 176.85n {hi}
+ 180.6n {hi} 180.65n 0 196.8n 0 196.85n {hi} 200.6n {hi} 200.65n 0 206.8n 0 206.85n {hi}
+ 210.6n {hi} 210.65n 0 236.8n 0 236.85n {hi} 240.6n {hi} 240.65n 0 256.8n 0 256.85n {hi}
+ 260.6n {hi} 260.65n 0)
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

* SEQUENCER
xseq clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4
+ ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1
+ hbp_c1 hbp_r16 hbp_r17 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
+ fcs fcx ffs ffx flb vddd 0 seq

* LOADS
* A driver input is about 14 fF for each of its m copies (u8 and d8 have two, r16 and r17 four).
* The reset switches are 12 um of PMOS gate, a fold enable feeds two fold switches, a strobe one or
* three comparators, and smp and smpb the transmission gates of every driver.
.param csmp=150f
cl_hbp_u8 hbp_u8 0 28f
cl_hbp_u4 hbp_u4 0 14f
cl_hbp_u2 hbp_u2 0 14f
cl_hbp_u1 hbp_u1 0 14f
cl_hbp_d8 hbp_d8 0 28f
cl_hbp_d4 hbp_d4 0 14f
cl_hbp_d2 hbp_d2 0 14f
cl_hbp_d1 hbp_d1 0 14f
cl_hbp_c1 hbp_c1 0 14f
cl_hbp_r16 hbp_r16 0 56f
cl_hbp_r17 hbp_r17 0 56f
cl_hbn_u8 hbn_u8 0 28f
cl_hbn_u4 hbn_u4 0 14f
cl_hbn_u2 hbn_u2 0 14f
cl_hbn_u1 hbn_u1 0 14f
cl_hbn_d8 hbn_d8 0 28f
cl_hbn_d4 hbn_d4 0 14f
cl_hbn_d2 hbn_d2 0 14f
cl_hbn_d1 hbn_d1 0 14f
cl_hbn_c1 hbn_c1 0 14f
cl_hbn_r16 hbn_r16 0 56f
cl_hbn_r17 hbn_r17 0 56f
cl_fcs fcs 0 10f
cl_fcx fcx 0 10f
cl_ffs ffs 0 10f
cl_ffx ffx 0 10f
cl_flb flb 0 10f
cl_rstb rstb 0 20f
cl_ck ck 0 10f
cl_boot boot 0 15f
cl_smp smp 0 {csmp}
cl_smpb smpb 0 {csmp}
cl_sk_cs sk_cs 0 15f
cl_sk_cf sk_cf 0 40f
cl_sk_fs sk_fs 0 15f
cl_sk_ff sk_ff 0 40f

.control
set noaskquit

* RUN
save clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 vddd
save dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4
save ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb fcs fcx ffs ffx flb
save hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17
save hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
save i(vddd)
tran 10p 260n 0 100p
linearize
let step = time[1] - time[0]
let nper = 26
compose modes values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 3 4 5 1 1
compose offset values 2.0n 3.2n 4.8n 6.4n 8.0n 9.9n
compose evstrobe values 3.3n 4.9n 6.5n
let vsup = mean(v(vddd))
let vh = vsup/2
let iavg = 0
meas tran iavg avg i(vddd) from=10n to=160n > /dev/null
let power_uw = iavg*vsup*(-1e6)
echo "vddd_power_uw = $&power_uw"

* SAMPLES
* Six points a period: late in track, then just before each strobe and before the next track.
let ns = nper*6
let tsamp = vector(ns)
let j = 0
while j lt ns
  let per = floor(j/6)
  let jj = j - 6*per
  let tsamp[j] = per*10n + offset[jj]
  let j = j + 1
end
foreach node clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb fcs fcx ffs ffx flb hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
  let bw = v($node) gt vh
  let sw = vector(ns)
  let j = 0
  while j lt ns
    let idx = floor(tsamp[j]/step + 0.5)
    let sw[j] = bw[idx]
    let j = j + 1
  end
  let b_$node = bw
  let s_$node = sw
end

* REFERENCE
* The move code and group levels as the design notes define them, from the sampled pins.
let trk = s_clk_s*(1 - s_pd)
let hold = 1 - trk
let conv = (1 - s_cal)*(1 - s_pd)
let calon = s_cal*(1 - s_pd)
let zero = calon*trk
let calh = calon*hold
let s = s_dp0
let csd = s_dp0 + s_dn0 - s_dp0*s_dn0
let cfd = s_dp2 + s_dn2 - s_dp2*s_dn2
let fsd = s_dp4 + s_dn4 - s_dp4*s_dn4
let r = s_dp4
let m1 = s_dp2
let m0a = s_dp1*(1 - s_dp2)
let m0 = m0a + s_dp3 - m0a*s_dp3
let k_8 = csd*(1 - cfd*(1 - m1))
let k_4 = cfd*m0
let k_2 = cfd*(1 - fsd*(1 - r))
let k_1 = fsd
let st = 4*s_thr2 + 2*s_thr1 + s_thr0
foreach b 8 4 2 1
  let e_hbp_u$b = 1 - conv*s*k_$b
  let e_hbn_u$b = 1 - conv*(1 - s)*k_$b
  let e_hbp_d$b = 1 - conv*(1 - (1 - s)*k_$b) - zero - calh
  let e_hbn_d$b = 1 - conv*(1 - s*k_$b) - zero - calh
end
let e_hbp_d4 = e_hbp_d4 + calh*(st eq 1)
let e_hbn_u4 = e_hbn_u4 - calh*(st eq 1)
let e_hbp_u4 = e_hbp_u4 - calh*(st eq 2)
let e_hbn_d4 = e_hbn_d4 + calh*(st eq 2)
let e_hbn_u1 = e_hbn_u1 - calh*(st eq 3)
let e_hbp_u1 = e_hbp_u1 - calh*(st eq 4)
foreach g c1 r16
  let e_hbp_$g = 1 - zero
  let e_hbn_$g = 1 - zero
end
let e_hbp_r17 = 1 + 0*trk
let e_hbn_r17 = 1 + 0*trk
let e_fcs = hold*(conv*csd*s + calon*csd)
let e_fcx = hold*conv*csd*(1 - s)
let e_ffs = hold*(conv*fsd*r + calon*fsd*((st eq 0) + (st eq 3) + (st eq 4)))
let e_ffx = hold*conv*fsd*(1 - r)
let e_ck = trk
let e_rstb = 1 - trk
let e_smp = trk*(1 - s_cal)
let e_boot = e_smp
let e_smpb = 1 - e_smp
let e_flb = 1 - calon
foreach x cs cf fs ff
  let e_sk_$x = s_clk_$x*(1 - s_pd)
end

* TABLE CHECK
* Group levels are free while the drivers track in conversion.
let care = 1 - conv*trk
let wrong = 0
foreach o hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17 fcs fcx ffs ffx ck rstb boot smp smpb flb sk_cs sk_cf sk_fs sk_ff
  let miss = abs(s_$o - e_$o)*care
  let nmiss = mean(miss)*length(miss)
  if nmiss gt 0
    let j = 0
    while j lt ns
      if miss[j] gt 0
        let tj = tsamp[j]*1e9
        echo "wrong $o at $&tj ns"
      end
      let j = j + 1
    end
  end
  let wrong = wrong + nmiss
end
let care = 1
echo "wrong_outputs = $&wrong"

* DECISION TO OUTPUT
* From the decision rails at half supply to the last half-supply crossing, and to the last 10 % or
* 90 % crossing, of every output whose level differs between the samples around the event. Any
* extra crossing is a glitch.
let rs_0 = v(dp0) + v(dn0)
let rs_1 = v(dp2) + v(dn2)
let rs_2 = v(dp4) + v(dn4)
let dhb = 0
let dset = 0
let dfold = 0
let glitches = 0
let gmax = 0
let p = 0
while p lt nper
  if modes[p] ne 3
    let ev = 0
    while ev lt 3
      let tlo = p*10n + evstrobe[ev]
      let thi = tlo + 1.2n
      let tev = -1
      meas tran tev when rs_$&ev=vh rise=1 from=$&tlo to=$&thi > /dev/null
      let j0 = p*6 + ev + 1
      let j1 = j0 + 1
      let tend = tsamp[j1]
      let ilo = floor(tev/step)
      let ihi = floor(tend/step)
      let io = 0
      foreach o hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 fcs fcx ffs ffx hbp_c1 hbp_r16 hbn_c1 hbn_r16
        let io = io + 1
        let ew = e_$o
        let e0 = ew[j0]
        let e1 = ew[j1]
        let bw = b_$o
        let win = bw[ilo,ihi]
        let dwin = abs(win[1,length(win)-1] - win[0,length(win)-2])
        let nx = mean(dwin)*length(dwin)
        if e0 eq e1
          if nx gt 0
            let gw = mean(abs(win - e0))*length(win)*step
            let glitches = glitches + 1
            let gmax = max(gmax, gw)
            let tj = tev*1e9
            let gwp = gw*1e12
            echo "glitch $o at $&tj ns, $&gwp ps"
          end
        end
        if (e0 ne e1) & (nx gt 0)
          let tx = -1
          meas tran tx when v($o)=vh cross=last from=$&tev to=$&tend > /dev/null
          let vs = (0.1 + 0.8*e1)*vsup
          let ts = -1
          meas tran ts when v($o)=vs cross=last from=$&tev to=$&tend > /dev/null
          let dly = tx - tev
          if io gt 16
            let dfold = max(dfold, dly)
          else
            let dhb = max(dhb, dly)
            let dset = max(dset, ts - tev)
          end
          if nx gt 1
            let t1 = -1
            meas tran t1 when v($o)=vh cross=1 from=$&tev to=$&tend > /dev/null
            let gw = mean(abs(win - e1))*length(win)*step - (t1 - tev)
            let glitches = glitches + 1
            let gmax = max(gmax, gw)
            let tj = tev*1e9
            let gwp = gw*1e12
            echo "glitch $o at $&tj ns, $&gwp ps"
          end
        end
      end
      let ev = ev + 1
    end
  end
  let p = p + 1
end
let dhb = dhb*1e12
let dset = dset*1e12
let dfold = dfold*1e12
let gmax = gmax*1e12
echo "decision_to_hb_ps = $&dhb"
echo "decision_to_hb_settled_ps = $&dset"
echo "decision_to_fold_ps = $&dfold"
echo "glitch_count = $&glitches"
echo "glitch_max_ps = $&gmax"

* TRACK TO HOLD
* rstb at 90 % must come before smp and boot leave 90 %, and before any group leaves the calibration zero.
let omin = 1
let cmin = 1
let hdmin = 1
let hdmax = 0
let edge = 0
let p = 1
while p lt nper
  let tlo = p*10n + 2.3n
  let thi = p*10n + 3.2n
  if modes[p] eq 1
    meas tran tr9 when v(rstb)=0.9*vsup rise=1 from=$&tlo to=$&thi > /dev/null
    meas tran tr5 when v(rstb)=vh rise=1 from=$&tlo to=$&thi > /dev/null
    meas tran ts9 when v(smp)=0.9*vsup fall=1 from=$&tlo to=$&thi > /dev/null
    meas tran ts5 when v(smp)=vh fall=1 from=$&tlo to=$&thi > /dev/null
    meas tran ts1 when v(smp)=0.1*vsup fall=1 from=$&tlo to=$&thi > /dev/null
    meas tran tb9 when v(boot)=0.9*vsup fall=1 from=$&tlo to=$&thi > /dev/null
    meas tran tq1 when v(smpb)=0.1*vsup rise=1 from=$&tlo to=$&thi > /dev/null
    meas tran tq9 when v(smpb)=0.9*vsup rise=1 from=$&tlo to=$&thi > /dev/null
    let omin = min(omin, min(ts9 - tr9, tb9 - tr9))
    let hdmin = min(hdmin, ts5 - tr5)
    let hdmax = max(hdmax, ts5 - tr5)
    let edge = max(edge, max(ts1 - ts9, tq9 - tq1))
    if modes[p - 1] eq 1
      let ulo = p*10n - 0.2n
      let uhi = p*10n + 1n
      meas tran tu1 when v(smp)=0.1*vsup rise=1 from=$&ulo to=$&uhi > /dev/null
      meas tran tu9 when v(smp)=0.9*vsup rise=1 from=$&ulo to=$&uhi > /dev/null
      meas tran tv9 when v(smpb)=0.9*vsup fall=1 from=$&ulo to=$&uhi > /dev/null
      meas tran tv1 when v(smpb)=0.1*vsup fall=1 from=$&ulo to=$&uhi > /dev/null
      let edge = max(edge, max(tu9 - tu1, tv1 - tv9))
    end
  end
  if modes[p] eq 2
    meas tran tr9 when v(rstb)=0.9*vsup rise=1 from=$&tlo to=$&thi > /dev/null
    let j0 = p*6
    foreach o hbp_u4 hbp_u1 hbp_d4 hbp_c1 hbp_r16 hbn_u4 hbn_u1 hbn_d4 hbn_c1 hbn_r16
      let ew = e_$o
      if ew[j0] ne ew[j0 + 1]
        meas tran tc when v($o)=vh cross=1 from=$&tlo to=$&thi > /dev/null
        let cmin = min(cmin, tc - tr9)
      end
    end
  end
  let p = p + 1
end
let omin = omin*1e12
let cmin = cmin*1e12
let hdmin = hdmin*1e12
let hdmax = hdmax*1e12
let edge = edge*1e12
echo "order_margin_ps = $&omin"
echo "cal_zero_margin_ps = $&cmin"
echo "hold_delay_min_ps = $&hdmin"
echo "hold_delay_max_ps = $&hdmax"
echo "smp_edge_ps = $&edge"

* CLOCK BUFFERS
compose strobe values 3.3n 4.9n 6.5n 8.1n
let ckd = 0
let skd = 0
let p = 1
while p lt 16
  let tlo = p*10n - 0.1n
  let thi = p*10n + 0.6n
  meas tran tc when v(clk_s)=vh rise=1 from=$&tlo to=$&thi > /dev/null
  meas tran tk when v(ck)=vh rise=1 from=$&tlo to=$&thi > /dev/null
  let ckd = max(ckd, tk - tc)
  let x = 0
  foreach sk cs cf fs ff
    let tlo = p*10n + strobe[x] - 0.1n
    let thi = tlo + 0.6n
    meas tran tc when v(clk_$sk)=vh rise=1 from=$&tlo to=$&thi > /dev/null
    meas tran tk when v(sk_$sk)=vh rise=1 from=$&tlo to=$&thi > /dev/null
    let skd = max(skd, tk - tc)
    let x = x + 1
  end
  let p = p + 1
end
let ckd = ckd*1e12
let skd = skd*1e12
echo "ck_delay_ps = $&ckd"
echo "strobe_delay_ps = $&skd"
.endc
.end
