.control
set noaskquit

* RUN
save clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 vddd
save dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4
save ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb fcs fcx ffs ffx flb
save hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17
save hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
save i(vddd)
tran 10p @STOP@ 0 100p
linearize
let step = time[1] - time[0]
let nper = @NPER@
compose modes values @MODES@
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
