* Sampling front end and DAC: calibration zero, neutral pattern and the +VDD/64 state

.include header.spice
.include ../../netlist/bootsw.spice
.include ../../netlist/foldsw.spice
.include ../../netlist/dac_driver.spice
.include ../../netlist/cdac.spice
.include ../../netlist/fine_ladder.spice
.include ../../../spice/dac.spice

.param edge=50p
.param hi={vdd} lo=0

* SUPPLIES
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}

* INPUT AT MID-SUPPLY, SWITCHES OPEN
vinp sinp 0 {vdd/2}
vinn sinn 0 {vdd/2}
rinp sinp inp 50
rinn sinn inn 50

* CLOCKS
* The drivers hold the bottom plates all through calibration, so smp stays low.
vsmp smp_s 0 {lo}
vsmpb smpb_s 0 {hi}
vboot en_s 0 {lo}
vrst rst_s 0 pulse({lo} {hi} 2.4n {edge} {edge} {7.6n-edge} 10n)
vfold fold_s 0 {lo}
vladder lad_s 0 {lo}
rsmp smp_s smp 50
rsmpb smpb_s smpb 50
rboot en_s en 50
rrst rst_s rst 50
rfold fold_s fold 50
rladder lad_s ladder_enb 50

* DAC PATTERN
* Zero while the top plates are reset (c1 and r16 at VDD besides the D groups),
* neutral from 2.5 ns, and the +VDD/64 state (N u1 rises) from 5 ns.
vp_u8 p_u8_s 0 {hi}
vp_u4 p_u4_s 0 {hi}
vp_u2 p_u2_s 0 {hi}
vp_u1 p_u1_s 0 {hi}
vp_d8 p_d8_s 0 {lo}
vp_d4 p_d4_s 0 {lo}
vp_d2 p_d2_s 0 {lo}
vp_d1 p_d1_s 0 {lo}
vp_c1 p_c1_s 0 pulse({lo} {hi} 2.5n {edge} {edge} {7.5n-edge} 10n)
vp_r16 p_r16_s 0 pulse({lo} {hi} 2.5n {edge} {edge} {7.5n-edge} 10n)
vp_r17 p_r17_s 0 {hi}
vn_u8 n_u8_s 0 {hi}
vn_u4 n_u4_s 0 {hi}
vn_u2 n_u2_s 0 {hi}
vn_u1 n_u1_s 0 pulse({hi} {lo} 5n {edge} {edge} {5n-edge} 10n)
vn_d8 n_d8_s 0 {lo}
vn_d4 n_d4_s 0 {lo}
vn_d2 n_d2_s 0 {lo}
vn_d1 n_d1_s 0 {lo}
vn_c1 n_c1_s 0 pulse({lo} {hi} 2.5n {edge} {edge} {7.5n-edge} 10n)
vn_r16 n_r16_s 0 pulse({lo} {hi} 2.5n {edge} {edge} {7.5n-edge} 10n)
vn_r17 n_r17_s 0 {hi}
rp_u8 p_u8_s hbp_u8 50
rp_u4 p_u4_s hbp_u4 50
rp_u2 p_u2_s hbp_u2 50
rp_u1 p_u1_s hbp_u1 50
rp_d8 p_d8_s hbp_d8 50
rp_d4 p_d4_s hbp_d4 50
rp_d2 p_d2_s hbp_d2 50
rp_d1 p_d1_s hbp_d1 50
rp_c1 p_c1_s hbp_c1 50
rp_r16 p_r16_s hbp_r16 50
rp_r17 p_r17_s hbp_r17 50
rn_u8 n_u8_s hbn_u8 50
rn_u4 n_u4_s hbn_u4 50
rn_u2 n_u2_s hbn_u2 50
rn_u1 n_u1_s hbn_u1 50
rn_d8 n_d8_s hbn_d8 50
rn_d4 n_d4_s hbn_d4 50
rn_d2 n_d2_s hbn_d2 50
rn_d1 n_d1_s hbn_d1 50
rn_c1 n_c1_s hbn_c1 50
rn_r16 n_r16_s hbn_r16 50
rn_r17 n_r17_s hbn_r17 50

* FRONT END
xbs_p inp bus_p en vddb 0 bootsw
xbs_n inn bus_n en vddb 0 bootsw
xdac top_p top_n bus_p bus_n smp smpb
+ hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17
+ hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
+ vcal vdda 0 dac
xladder vddl 0 ladder_enb vcal fine_ladder

* TOP-PLATE RESET AND SIGN COMPARATOR LOAD
xrst_p top_p rst vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xrst_n top_n rst vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xcs_p top_p 0 cap_cmim w=2.5u l=2.5u m=1
xcs_n top_n 0 cap_cmim w=2.5u l=2.5u m=1

* COARSE FOLDS, OPEN
xfs_p top_n cf_p fold vddb 0 foldsw
xfs_n top_p cf_n fold vddb 0 foldsw
xfc_p top_p cf_p fold vddb 0 foldsw
xfc_n top_n cf_n fold vddb 0 foldsw
xrf_p cf_p 0 vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrf_n cf_n 0 vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcf_p cf_p 0 cap_cmim w=6u l=6u m=1
xcf_n cf_n 0 cap_cmim w=6u l=6u m=1

.save v(top_p) v(top_n) v(vcal) v(vdda) i(vddl)

.control
set noaskquit
tran 2p 20n 0 10p

* Every measure first gets 1e9, so a value left at 1e9 marks a failed one.
let vsup = v(vdda)[0]
let lsb = vsup / 64
let failed = 0
let values = vector(8)
let j = 0
foreach at 12.48n 13.3n 14.9n 18.1n
  let tp = 1e9
  let tn = 1e9
  meas tran tp find v(top_p) at=$at
  meas tran tn find v(top_n) at=$at
  if tp > 1e8 | tn > 1e8
    let failed = failed + 1
  end
  let values[j] = tp
  let values[j + 1] = tn
  let j = j + 2
end
let vc = 1e9
let il = 1e9
meas tran vc find v(vcal) at=18n
meas tran il avg i(vddl) from=10n to=20n
if vc > 1e8 | il > 1e8
  let failed = failed + 1
end

* RESULTS
* The P side drops 17 units by VDD, the N side 16 units by VDD and one by 7/8 VDD.
* The zero is read at the coarse sign and coarse flash strobes (3.3 and 4.9 ns).
let a_t = (values[0] - values[4]) / (17 * lsb)
let cm = (values[4] + values[5]) / 2
let zero_cs = (values[3] - values[2]) / (a_t * lsb)
let zero_cf = (values[5] - values[4]) / (a_t * lsb)
let state = (values[7] - values[6]) / (a_t * lsb)
let x = vc / vsup
echo "a_t = $&a_t"
echo "top_cm_v = $&cm"
echo "zero_diff_lsb_at_cs = $&zero_cs"
echo "zero_diff_lsb = $&zero_cf"
echo "state3_diff_lsb = $&state"
echo "vcal_of_vdd = $&x"
let x = -il * 1e6
echo "ladder_current_ua = $&x"
echo "failed_measures = $&failed"
.endc

.end
