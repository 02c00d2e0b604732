comparator kickback on the top plates and flash inputs for every decision pattern
.include $ROOT/spice/cmp_array.spice

.param edge=50p

* SUPPLY AND LADDER
vdda vdda 0 {vdd}
xladder vdda 0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 rt rc rch rcl rf rfh rfl trim_ladder
xtref t16 t15 tref 0 tref_div

* COMPARATOR ARRAY
* Every trim gate sits on the middle tap, without its selector.
xcmp top_p top_n cf_p cf_n ff_p ff_n rt rc rch rcl rf rfh rfl tref t16 t16 t16 t16 t16 t16 t16 t16
+ sk_cs sk_cf sk_fs sk_ff dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdda 0 cmp_array
cdp0 dp0 0 5f
cdp1 dp1 0 5f
cdp2 dp2 0 5f
cdp3 dp3 0 5f
cdp4 dp4 0 5f
cdp5 dp5 0 5f
cdp6 dp6 0 5f
cdp7 dp7 0 5f
cdn0 dn0 0 5f
cdn1 dn1 0 5f
cdn2 dn2 0 5f
cdn3 dn3 0 5f
cdn4 dn4 0 5f
cdn5 dn5 0 5f
cdn6 dn6 0 5f
cdn7 dn7 0 5f

* STROBES AT CONVERTER TIMING
vsk_cs sk_cs_s 0 pulse(0 {vdd} 3.3n {edge} {edge} 7.15n 10n)
vsk_cf sk_cf_s 0 pulse(0 {vdd} 4.9n {edge} {edge} 5.55n 10n)
vsk_fs sk_fs_s 0 pulse(0 {vdd} 6.5n {edge} {edge} 3.95n 10n)
vsk_ff sk_ff_s 0 pulse(0 {vdd} 8.1n {edge} {edge} 2.35n 10n)
rsk_cs sk_cs_s sk_cs 50
rsk_cf sk_cf_s sk_cf 50
rsk_fs sk_fs_s sk_fs 50
rsk_ff sk_ff_s sk_ff 50

* DAC
* Each side's 64 units share one ideal bottom-plate source, so moving k units is a step of k VDD/64
* on that source. The top plates see the 400 fF of their DAC and nothing else.
xcap_p top_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p cdac
xcap_n top_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n cdac

* RESETS AS IN THE CONVERTER
vrstb rstb_s 0 pulse(0 {vdd} 2.5n {edge} {edge} 7.4n 10n)
rrstb rstb_s rstb 50
xrst_tp top_p rstb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xrst_tn top_n rstb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xrst_cp cf_p rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrst_cn cf_n rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrst_fp ff_p rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrst_fn ff_n rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* FOLDING SWITCHES
xfold_cs_p top_n cf_p fcs vdda 0 foldsw
xfold_cs_n top_p cf_n fcs vdda 0 foldsw
xfold_cx_p top_p cf_p fcx vdda 0 foldsw
xfold_cx_n top_n cf_n fcx vdda 0 foldsw
xfold_fs_p cf_p ff_p ffs vdda 0 foldsw
xfold_fs_n cf_n ff_n ffs vdda 0 foldsw
xfold_fx_p cf_n ff_p ffx vdda 0 foldsw
xfold_fx_n cf_p ff_n ffx vdda 0 foldsw

* INPUT
* Period 0 is the reference period at code 0. Period p from 1 to 64 converts the centre of code p - 1,
* counted in binary by six pulse sources that change 0.1 ns into track.
vbit0 bit0 0 pulse(0 1 20.1n {edge} {edge} {10n-edge} 20n)
vbit1 bit1 0 pulse(0 1 30.1n {edge} {edge} {20n-edge} 40n)
vbit2 bit2 0 pulse(0 1 50.1n {edge} {edge} {40n-edge} 80n)
vbit3 bit3 0 pulse(0 1 90.1n {edge} {edge} {80n-edge} 160n)
vbit4 bit4 0 pulse(0 1 170.1n {edge} {edge} {160n-edge} 320n)
vbit5 bit5 0 pulse(0 1 330.1n {edge} {edge} {320n-edge} 640n)
bcode lsb_in 0 v=v(bit0)+2*v(bit1)+4*v(bit2)+8*v(bit3)+16*v(bit4)+32*v(bit5)-31.5

* SEQUENCE
* The bottom plates track the input until 2.7 ns and then take the neutral pattern (15 of 64 units at
* VDD). Each move and fold follows the decisions that set it in the converter, 0.8 ns after their strobe,
* so every reading 0.5 ns after a strobe holds kickback alone.
vneutral neutral 0 pulse(0 1 2.7n {edge} {edge} 7.3n 10n)
vgo1 go1 0 pulse(0 1 4.1n {edge} {edge} 5.9n 10n)
vgo2 go2 0 pulse(0 1 5.7n {edge} {edge} 4.3n 10n)
vgo3 go3 0 pulse(0 1 7.3n {edge} {edge} 2.7n 10n)
bmove move 0 v=(v(dp0)-v(dn0))/{vdd}*(8*v(go1)+(4*(v(dp1)+v(dp2)+v(dp3))/{vdd}-6)*v(go2)+(v(dp4)-v(dn4))/{vdd}*v(go3))
bbot_p bot_p 0 v=(1-v(neutral))*({vdd/2}+v(lsb_in)*{vdd/128})+v(neutral)*{15*vdd/64}+(v(move)+v(unit))*{vdd/64}
bbot_n bot_n 0 v=(1-v(neutral))*({vdd/2}-v(lsb_in)*{vdd/128})+v(neutral)*{15*vdd/64}-v(move)*{vdd/64}
bfcs fcs_s 0 v=v(go1)*v(dp0)
bfcx fcx_s 0 v=v(go1)*v(dn0)
bffs ffs_s 0 v=v(go3)*v(dp4)
bffx ffx_s 0 v=v(go3)*v(dn4)
rfcs fcs_s fcs 50
rfcx fcx_s fcx 50
rffs ffs_s ffs 50
rffx ffx_s ffx 50

* ONE-UNIT STEPS OF THE REFERENCE PERIOD
* One P unit rises before the coarse sign strobe (folds open), before the coarse flash strobe (coarse
* fold closed) and before the fine flash strobe (both folds closed), to give one LSB at each node.
vunit unit 0 pwl(0 0 2.95n 0 3n 1 4.6n 1 4.65n 2 7.7n 2 7.75n 3 10.05n 3 10.1n 0)

.save v(vdda) v(top_p) v(top_n) v(cf_p) v(cf_n) v(ff_p) v(ff_n)
+ v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7)
.tran 10p 650n

.control
run
linearize v(vdda) v(top_p) v(top_n) v(cf_p) v(cf_n) v(ff_p) v(ff_n) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7)
let dt = time[1] - time[0]
let vdd = v(vdda)[0]
let top = v(top_p) - v(top_n)
let topc = 0.5 * (v(top_p) + v(top_n))
let cf = v(cf_p) - v(cf_n)
let cfc = 0.5 * (v(cf_p) + v(cf_n))
let ff = v(ff_p) - v(ff_n)
let ffc = 0.5 * (v(ff_p) + v(ff_n))

* ONE LSB AT EACH NODE
let lsb_top = abs(top[floor(3.2e-9 / dt + 0.5)] - top[floor(2.9e-9 / dt + 0.5)])
let lsb_cf = abs(cf[floor(4.85e-9 / dt + 0.5)] - cf[floor(4.55e-9 / dt + 0.5)])
let lsb_ff = abs(ff[floor(8.05e-9 / dt + 0.5)] - ff[floor(7.65e-9 / dt + 0.5)])

* KICKBACK OF EVERY CONVERSION
* Change of each node pair from 50 ps before a strobe to 0.5 ns after it, differential as p minus n
* (the coarse sign takes top_n on its positive input) and common mode.
let csign_top_d = vector(64)
let csign_top_c = vector(64)
let csign_top_x = vector(64)
let cflash_cf_d = vector(64)
let cflash_cf_c = vector(64)
let cflash_cf_x = vector(64)
let cflash_top_d = vector(64)
let cflash_top_c = vector(64)
let cflash_top_x = vector(64)
let fsign_cf_d = vector(64)
let fsign_cf_c = vector(64)
let fsign_cf_x = vector(64)
let fsign_top_d = vector(64)
let fsign_top_c = vector(64)
let fsign_top_x = vector(64)
let fflash_ff_d = vector(64)
let fflash_ff_c = vector(64)
let fflash_ff_x = vector(64)
let fflash_cf_d = vector(64)
let fflash_cf_c = vector(64)
let fflash_cf_x = vector(64)
let seen_csign = vector(2) * 0
let seen_cflash = vector(8) * 0
let seen_fsign = vector(2) * 0
let seen_fflash = vector(8) * 0
let undecided = 0
let k = 0
while k < 64
  let start = (k + 1) * 10e-9

  let before = floor((start + 3.25e-9) / dt + 0.5)
  let after = floor((start + 3.8e-9) / dt + 0.5)
  let csign_top_d[k] = top[after] - top[before]
  let csign_top_c[k] = topc[after] - topc[before]
  let csign_top_x[k] = top[before]

  let before = floor((start + 4.85e-9) / dt + 0.5)
  let after = floor((start + 5.4e-9) / dt + 0.5)
  let cflash_cf_d[k] = cf[after] - cf[before]
  let cflash_cf_c[k] = cfc[after] - cfc[before]
  let cflash_cf_x[k] = cf[before]
  let cflash_top_d[k] = top[after] - top[before]
  let cflash_top_c[k] = topc[after] - topc[before]
  let cflash_top_x[k] = top[before]

  let before = floor((start + 6.45e-9) / dt + 0.5)
  let after = floor((start + 7.0e-9) / dt + 0.5)
  let fsign_cf_d[k] = cf[after] - cf[before]
  let fsign_cf_c[k] = cfc[after] - cfc[before]
  let fsign_cf_x[k] = cf[before]
  let fsign_top_d[k] = top[after] - top[before]
  let fsign_top_c[k] = topc[after] - topc[before]
  let fsign_top_x[k] = top[before]

  let before = floor((start + 8.05e-9) / dt + 0.5)
  let after = floor((start + 8.6e-9) / dt + 0.5)
  let fflash_ff_d[k] = ff[after] - ff[before]
  let fflash_ff_c[k] = ffc[after] - ffc[before]
  let fflash_ff_x[k] = ff[before]
  let fflash_cf_d[k] = cf[after] - cf[before]
  let fflash_cf_c[k] = cfc[after] - cfc[before]
  let fflash_cf_x[k] = cf[before]

  * decisions, held until the strobes fall
  let read = floor((start + 9.9e-9) / dt + 0.5)
  let d0 = v(dp0)[read] gt vdd / 2
  let d1 = v(dp1)[read] gt vdd / 2
  let d2 = v(dp2)[read] gt vdd / 2
  let d3 = v(dp3)[read] gt vdd / 2
  let d4 = v(dp4)[read] gt vdd / 2
  let d5 = v(dp5)[read] gt vdd / 2
  let d6 = v(dp6)[read] gt vdd / 2
  let d7 = v(dp7)[read] gt vdd / 2
  let seen_csign[d0] = 1
  let seen_cflash[d1 + 2 * d2 + 4 * d3] = 1
  let seen_fsign[d4] = 1
  let seen_fflash[d5 + 2 * d6 + 4 * d7] = 1
  let undecided = undecided + (abs(v(dp0)[read] - v(dn0)[read]) lt 0.8 * vdd)
  let undecided = undecided + (abs(v(dp1)[read] - v(dn1)[read]) lt 0.8 * vdd)
  let undecided = undecided + (abs(v(dp2)[read] - v(dn2)[read]) lt 0.8 * vdd)
  let undecided = undecided + (abs(v(dp3)[read] - v(dn3)[read]) lt 0.8 * vdd)
  let undecided = undecided + (abs(v(dp4)[read] - v(dn4)[read]) lt 0.8 * vdd)
  let undecided = undecided + (abs(v(dp5)[read] - v(dn5)[read]) lt 0.8 * vdd)
  let undecided = undecided + (abs(v(dp6)[read] - v(dn6)[read]) lt 0.8 * vdd)
  let undecided = undecided + (abs(v(dp7)[read] - v(dn7)[read]) lt 0.8 * vdd)
  let input = k - 31.5
  let csign_mv = 1e3 * csign_top_d[k]
  let cflash_mv = 1e3 * cflash_cf_d[k]
  let fsign_mv = 1e3 * fsign_cf_d[k]
  let fflash_mv = 1e3 * fflash_ff_d[k]
  echo "conversion $&k at $&input LSB: decisions $&d0 $&d1$&d2$&d3 $&d4 $&d5$&d6$&d7, kick mV $&csign_mv $&cflash_mv $&fsign_mv $&fflash_mv"
  let k = k + 1
end

* FIGURES
* Each group gives its largest and smallest change in mV, and in LSB at the next deciding comparator
* the larger magnitude and the spread over all conversions. Most of the change is a loss in proportion
* to the input before the strobe, which the group gives in percent, and the rest in LSB.
let lsb_top_mv = 1e3 * lsb_top
let lsb_cf_mv = 1e3 * lsb_cf
let lsb_ff_mv = 1e3 * lsb_ff
echo "lsb_top_mv = $&lsb_top_mv"
echo "lsb_cf_mv = $&lsb_cf_mv"
echo "lsb_ff_mv = $&lsb_ff_mv"
let csign_patterns = 2 * mean(seen_csign)
let cflash_patterns = 8 * mean(seen_cflash)
let fsign_patterns = 2 * mean(seen_fsign)
let fflash_patterns = 8 * mean(seen_fflash)
echo "csign_patterns = $&csign_patterns"
echo "cflash_patterns = $&cflash_patterns"
echo "fsign_patterns = $&fsign_patterns"
echo "fflash_patterns = $&fflash_patterns"
echo "undecided = $&undecided"

let csign_top_u = lsb_top
let cflash_cf_u = lsb_cf
let cflash_top_u = lsb_cf
let fsign_cf_u = lsb_cf
let fsign_top_u = lsb_cf
let fflash_ff_u = lsb_ff
let fflash_cf_u = lsb_ff
foreach group csign_top cflash_cf cflash_top fsign_cf fsign_top fflash_ff fflash_cf
  let d = {$group}_d
  let c = {$group}_c
  let x = {$group}_x
  let unit = {$group}_u
  let slope = mean(x * d) / mean(x * x)
  let loss = -100 * slope
  let rest = vecmax(abs(d - slope * x)) / unit
  let diff_max = 1e3 * vecmax(d)
  let diff_min = 1e3 * vecmin(d)
  let cm_max = 1e3 * vecmax(c)
  let cm_min = 1e3 * vecmin(c)
  let worst = vecmax(abs(d)) / unit
  let spread = (vecmax(d) - vecmin(d)) / unit
  echo "{$group}_diff_mv_max = $&diff_max"
  echo "{$group}_diff_mv_min = $&diff_min"
  echo "{$group}_cm_mv_max = $&cm_max"
  echo "{$group}_cm_mv_min = $&cm_min"
  echo "{$group}_diff_lsb = $&worst"
  echo "{$group}_spread_lsb = $&spread"
  echo "{$group}_loss_pct = $&loss"
  echo "{$group}_rest_lsb = $&rest"
end
.endc

.end
