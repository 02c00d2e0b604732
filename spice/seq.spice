.subckt seq clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3
+ dp4 dn4 ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4
+ hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1
+ hbn_c1 hbn_r16 hbn_r17 fcs fcx ffs ffx flb vddd vss

* MODE
* pdb forces every clock gate and group gate, about 40 um of gates.
xpdb pd pdb vddd vss inv_4
xflb cal pdb flb vddd vss nand2_1

* TRACK AND HOLD
* Every clock input meets its pd gate first, so nothing behind it moves in power-down.
xrstb clk_s pdb rstb vddd vss nand2_4
xck rstb ck vddd vss inv_4
xh ck h vddd vss inv_2
xsmpl rstb cal smpl vddd vss nor2_8
xsmpb smpl smpb vddd vss inv_32
xsmpn smpl smpn vddd vss inv_8
xsmp smpn smp vddd vss inv_32
xboot smpn boot vddd vss inv_2

* STROBES
* A later strobe fires at the bench edge or once the comparators before it have decided and their
* fold and move have settled, whichever is later. A late sign decision would otherwise leave the
* next flash reading its reset level.
xskb_cs clk_cs pdb skb_cs vddd vss nand2_1
xsk_cs skb_cs sk_cs vddd vss inv_2
xskb_cf clk_cf pdb rdy_cs skb_cf vddd vss nand3_4
xsk_cf skb_cf sk_cf vddd vss inv_4
xskb_fs clk_fs pdb rdy_cf skb_fs vddd vss nand3_4
xsk_fs skb_fs sk_fs vddd vss inv_2
xskb_ff clk_ff pdb rdy_fs skb_ff vddd vss nand3_4
xsk_ff skb_ff sk_ff vddd vss inv_4

* READY
* Both rails of an undecided comparator stay low. Each delay covers the sequencer, the fold and
* the DAC move that follow the decision, less the strobe gates.
xdone_cs dp0 dn0 done_cs vddd vss nor2_1
xwait_cs done_cs wait_cs vddd vss delay
xrdy_cs wait_cs rdy_cs vddd vss inv_1
xdone_c0 dp1 dn1 done_c0 vddd vss nor2_1
xdone_c1 dp2 dn2 done_c1 vddd vss nor2_1
xdone_c2 dp3 dn3 done_c2 vddd vss nor2_1
xdone_cf done_c0 done_c1 done_c2 done_cf vddd vss nor3_1
xrdy_cf done_cf rdy_cf vddd vss delay
xdone_fs dp4 dn4 done_fs vddd vss nor2_1
xwait_fs done_fs wait_fs vddd vss delay
xrdy_fs wait_fs rdy_fs vddd vss inv_1

* CONVERSION GATING
* hv is low while ck is high, because the decisions of the last conversion reset during track.
xhv ck cal pd hv vddd vss nor3_1
xspb dp0 hv spb vddd vss nand2_4
xsp spb sp vddd vss inv_2
xsnb dn0 hv snb vddd vss nand2_4
xfcx snb fcx vddd vss inv_4
xrpb dp4 hv rpb vddd vss nand2_1
xrnb dn4 hv rnb vddd vss nand2_1
xffx rnb ffx vddd vss inv_4

* FOLDS
* In calibration each fold closes straight on the sign that closes it in conversion.
xch flb ck ch vddd vss nor2_8
xchc dp0 dn0 ch chc vddd vss oai21_2
xfcs spb chc fcs vddd vss nand2_2
xffs k0b cheb rpb ffs vddd vss oai21_2

* CALIBRATION STATES
xthr0b thr0 thr0b vddd vss inv_1
xthr1b thr1 thr1b vddd vss inv_1
xcst1b ch thr0 thr1b cst1b vddd vss nand3_4
xcst2b ch thr1 thr0b cst2b vddd vss nand3_4
xcheb ch cst1b cst2b cheb vddd vss nand3_4
xt3 thr0b thr1b t3 vddd vss nor2_1

* CALIBRATION ZERO
* ct follows ck by one more stage, so the zero is released after the top plates open.
xct flb h ct vddd vss nor2_2
xhbp_c1 ct hbp_c1 vddd vss inv_2
xhbn_c1 ct hbn_c1 vddd vss inv_2
xhbp_r16 ct hbp_r16 vddd vss inv_4
xhbn_r16 ct hbn_r16 vddd vss inv_4
xhbp_r17 hbp_r17 vddd vss tiehi
xhbn_r17 hbn_r17 vddd vss tiehi

* GROUP LEVELS
* A move of one side's u group is the same as the other side's d group, except that power-down
* parks both at VSS. Each pair therefore has one gate on the decisions and one NAND with pdb.
* The coarse sign reaches d8 in two stages, and the coarse flash or fine sign any group in three.
xdn2b dn2 dn2b vddd vss inv_8
xdn4b dn4 dn4b vddd vss inv_8
xk4b dp1 dn2 dp3 k4b vddd vss aoi21_4
xk0b dp4 dn4 k0b vddd vss nor2_2

xhbp_u8 dp0 hv dn2b hbp_u8 vddd vss nand3_4
xhbn_u8 dn0 hv dn2b hbn_u8 vddd vss nand3_4
xhbn_d8 pdb hbp_u8 hbn_d8 vddd vss nand2_6
xhbp_d8 pdb hbn_u8 hbp_d8 vddd vss nand2_6

* Calibration state 2 raises P u4 and state 1 raises N u4.
xhbn_d4 spb k4b pdb cst2b hbn_d4 vddd vss oai211_4
xhbp_d4 snb k4b pdb cst1b hbp_d4 vddd vss oai211_4
xhbp_u4 pdb hbn_d4 hbp_u4 vddd vss nand2_4
xhbn_u4 pdb hbp_d4 hbn_u4 vddd vss nand2_4

xhbp_u2 dp2 dn2 sp dn4b hbp_u2 vddd vss oai211_4
xhbn_u2 dp2 dn2 fcx dn4b hbn_u2 vddd vss oai211_4
xhbn_d2 pdb hbp_u2 hbn_d2 vddd vss nand2_4
xhbp_d2 pdb hbn_u2 hbp_d2 vddd vss nand2_4

* Calibration state 4 raises P u1 and state 3 raises N u1, without moving the d1 groups.
xhbn_d1 spb k0b pdb hbn_d1 vddd vss oai21_4
xhbp_d1 snb k0b pdb hbp_d1 vddd vss oai21_4
xhbp_u1 hbn_d1 pdb ch thr2 hbp_u1 vddd vss aoi22_4
xhbn_u1 hbp_d1 pdb ch t3 hbn_u1 vddd vss aoi22_4

* WIRE LOADS
xw_pdb pdb vss cparasitic C=3f
xw_rstb rstb vss cparasitic C=2f
xw_h h vss cparasitic C=1f
xw_smpl smpl vss cparasitic C=2f
xw_hv hv vss cparasitic C=2f
xw_sp sp vss cparasitic C=2f
xw_fcx fcx vss cparasitic C=2f
xw_spb spb vss cparasitic C=1f
xw_snb snb vss cparasitic C=1f
xw_ch ch vss cparasitic C=1f
xw_dn2b dn2b vss cparasitic C=1f
xw_dn4b dn4b vss cparasitic C=1f
xw_k0b k0b vss cparasitic C=1f
xw_k4b k4b vss cparasitic C=1f
.ends seq
