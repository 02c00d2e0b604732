* Sampling front end and DAC: power-down current and the first samples after release

.include header.spice
.include ../../netlist/bootsw.spice
.include ../../netlist/foldsw.spice
.include ../../netlist/dac_driver.spice
.include ../../netlist/cdac.spice
.include ../../netlist/fine_ladder.spice
.include ../../../spice/dac.spice

.param edge=50p release=30u
.param start={release+47.6n}
.param hi={vdd} lo=0

* SUPPLIES
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}

* INPUT AT THE CENTRE OF CODE 32
vinp sinp 0 {vdd/2 + vdd/256}
vinn sinn 0 {vdd/2 - vdd/256}
rinp sinp inp 50
rinn sinn inn 50

* CLOCKS
* Power-down holds every switch open and the bottom plates at VSS until release.
* The first track starts 47.6 ns after release, so the first sample is taken 50 ns after it.
vsmp smp_s 0 pulse({lo} {hi} {start} {edge} {edge} {2.5n-edge} 10n)
vsmpb smpb_s 0 pulse({hi} {lo} {start} {edge} {edge} {2.5n-edge} 10n)
vboot en_s 0 pulse({lo} {hi} {start} {edge} {edge} {2.5n-edge} 10n)
vrst rst_s 0 pulse({hi} {lo} {start} {edge} {edge} {2.4n-edge} 10n)
rsmp smp_s smp 50
rsmpb smpb_s smpb 50
rboot en_s en 50
rrst rst_s rst 50

* DAC PATTERN
* Every group at VSS in power-down, the neutral pattern after release.
vd d_s 0 pwl(0 {hi} {release} {hi} {release+edge} {lo})
vu u_s 0 {hi}
rp_u8 u_s hbp_u8 50
rp_u4 u_s hbp_u4 50
rp_u2 u_s hbp_u2 50
rp_u1 u_s hbp_u1 50
rp_d8 d_s hbp_d8 50
rp_d4 d_s hbp_d4 50
rp_d2 d_s hbp_d2 50
rp_d1 d_s hbp_d1 50
rp_c1 u_s hbp_c1 50
rp_r16 u_s hbp_r16 50
rp_r17 u_s hbp_r17 50
rn_u8 u_s hbn_u8 50
rn_u4 u_s hbn_u4 50
rn_u2 u_s hbn_u2 50
rn_u1 u_s hbn_u1 50
rn_d8 d_s hbn_d8 50
rn_d4 d_s hbn_d4 50
rn_d2 d_s hbn_d2 50
rn_d1 d_s hbn_d1 50
rn_c1 u_s hbn_c1 50
rn_r16 u_s hbn_r16 50
rn_r17 u_s hbn_r17 50

* FRONT END
xbs_p inp bus_p en vddb 0 bootsw
xbs_n inn bus_n en vddb 0 bootsw
xdac top_p top_n bus_p bus_n smp smpb
+ hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17
+ hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
+ vcal vdda 0 dac
xladder vddl 0 vddl vcal fine_ladder

* TOP-PLATE RESET AND SIGN COMPARATOR LOAD
xrst_p top_p rst vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xrst_n top_n rst vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xcs_p top_p 0 cap_cmim w=2.5u l=2.5u m=1
xcs_n top_n 0 cap_cmim w=2.5u l=2.5u m=1

* COARSE FOLDS, OPEN
vfold fold 0 {lo}
xfs_p top_n cf_p fold vddb 0 foldsw
xfs_n top_p cf_n fold vddb 0 foldsw
xfc_p top_p cf_p fold vddb 0 foldsw
xfc_n top_n cf_n fold vddb 0 foldsw
xrf_p cf_p vddr vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrf_n cf_n vddr vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcf_p cf_p 0 cap_cmim w=6u l=6u m=1
xcf_n cf_n 0 cap_cmim w=6u l=6u m=1

.save v(top_p) v(top_n) v(vdda) v(xbs_p.gate) v(xbs_p.cap)
+ i(vdda) i(vddb) i(vddr) i(vddl)

.control
set noaskquit
tran 1n 30.08u

* Every measure first gets 1e9, so a value left at 1e9 marks a failed one.
let vsup = v(vdda)[0]
let lsb = vsup / 64
let failed = 0
let ia = 1e9
let ib = 1e9
let ir = 1e9
let il = 1e9
meas tran ia avg i(vdda) from=20u to=29.99u
meas tran ib avg i(vddb) from=20u to=29.99u
meas tran ir avg i(vddr) from=20u to=29.99u
meas tran il avg i(vddl) from=20u to=29.99u
if ia > 1e8 | ib > 1e8 | ir > 1e8 | il > 1e8
  let failed = failed + 1
end

let diff = vector(3)
let boost = vector(3)
let bsgate = v(xbs_p.gate)
let k = 0
while k < 3
  let ta = 30.051u + k * 10n
  let tb = 30.0489u + k * 10n
  let tp = 1e9
  let tn = 1e9
  let gb = 1e9
  meas tran tp find v(top_p) at=$&ta
  meas tran tn find v(top_n) at=$&ta
  meas tran gb find bsgate at=$&tb
  if tp > 1e8 | tn > 1e8 | gb > 1e8
    let failed = failed + 1
  end
  let diff[k] = tn - tp
  let boost[k] = gb
  let k = k + 1
end

* RESULTS
* One LSB of input gives diff[2] / 0.5 on the top plates at steady state.
let x = -(ia + ib + ir + il) * 1e6
echo "pd_current_ua = $&x"
let x = -ia * 1e6
echo "pd_current_dac_ua = $&x"
let x = -ib * 1e6
echo "pd_current_switches_ua = $&x"
let x = -ir * 1e6
echo "pd_current_resets_ua = $&x"
let x = -il * 1e6
echo "pd_current_ladder_ua = $&x"
let x = (diff[0] - diff[2]) / diff[2] * 0.5
echo "first_sample_error_lsb = $&x"
let x = (diff[1] - diff[2]) / diff[2] * 0.5
echo "second_sample_error_lsb = $&x"
let x = diff[2] / lsb
echo "steady_top_diff_lsb = $&x"
let x = boost[0] - boost[2]
echo "first_boost_minus_steady_v = $&x"
echo "failed_measures = $&failed"
.endc

.end
