.subckt adc_core vdda vssa vddd inp inn clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0
+ tr0_4 tr0_3 tr0_2 tr0_1 tr0_0 trb0_4 trb0_3 trb0_2 trb0_1 trb0_0 tr1_4 tr1_3 tr1_2 tr1_1 tr1_0
+ trb1_4 trb1_3 trb1_2 trb1_1 trb1_0 tr2_4 tr2_3 tr2_2 tr2_1 tr2_0 trb2_4 trb2_3 trb2_2 trb2_1
+ trb2_0 tr3_4 tr3_3 tr3_2 tr3_1 tr3_0 trb3_4 trb3_3 trb3_2 trb3_1 trb3_0 tr4_4 tr4_3 tr4_2 tr4_1
+ tr4_0 trb4_4 trb4_3 trb4_2 trb4_1 trb4_0 tr5_4 tr5_3 tr5_2 tr5_1 tr5_0 trb5_4 trb5_3 trb5_2 trb5_1
+ trb5_0 tr6_4 tr6_3 tr6_2 tr6_1 tr6_0 trb6_4 trb6_3 trb6_2 trb6_1 trb6_0 tr7_4 tr7_3 tr7_2 tr7_1
+ tr7_0 trb7_4 trb7_3 trb7_2 trb7_1 trb7_0 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 d5 d4 d3 d2 d1 d0

* SEQUENCER AND ENCODER
xseq clk_s clk_cs clk_cf clk_fs clk_ff pd cal thr2 thr1 thr0 dec0 dn0 dec1 dn1 dec2 dn2 dec3 dn3
+ dec4 dn4 ck sk_cs sk_cf sk_fs sk_ff rstb boot smp smpb hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4
+ hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1
+ hbn_c1 hbn_r16 hbn_r17 fcs fcx ffs ffx flb vddd vssa seq
xenc ck dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 d5 d4 d3 d2 d1 d0 vddd vssa enc

* SAMPLING
xboot_p inp bus_p boot vdda vssa bootsw
xboot_n inn bus_n boot vdda vssa bootsw
xdac top_p top_n bus_p bus_n smp smpb hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1
+ hbp_r16 hbp_r17 hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
+ vcal vdda vssa dac
xfine vdda vssa flb vcal fine_ladder

* TOP-PLATE AND FLASH-INPUT RESETS
* The top-plate switches set the sampling instant, so they are wide enough to add
* little to the sampling time constant of 475 fF.
xrst_tp top_p rstb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xrst_tn top_n rstb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xrst_cp cf_p rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrst_cn cf_n rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrst_fp ff_p rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrst_fn ff_n rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* FOLDING SWITCHES
xfold_cs_p top_n cf_p fcs vdda vssa foldsw
xfold_cs_n top_p cf_n fcs vdda vssa foldsw
xfold_cx_p top_p cf_p fcx vdda vssa foldsw
xfold_cx_n top_n cf_n fcx vdda vssa foldsw
xfold_fs_p cf_p ff_p ffs vdda vssa foldsw
xfold_fs_n cf_n ff_n ffs vdda vssa foldsw
xfold_fx_p cf_n ff_p ffx vdda vssa foldsw
xfold_fx_n cf_p ff_n ffx vdda vssa foldsw

* TRIM AND REFERENCES
xladder vdda vssa pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 rt rc rch rcl rf rfh rfl trim_ladder
xtref t16 t15 tref vssa tref_div
xsel0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr0_4 tr0_3 tr0_2 tr0_1 tr0_0 trb0_4 trb0_3 trb0_2 trb0_1 trb0_0 vtrim0
+ vdda vssa tapsel5
xsel1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr1_4 tr1_3 tr1_2 tr1_1 tr1_0 trb1_4 trb1_3 trb1_2 trb1_1 trb1_0 vtrim1
+ vdda vssa tapsel5
xsel2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr2_4 tr2_3 tr2_2 tr2_1 tr2_0 trb2_4 trb2_3 trb2_2 trb2_1 trb2_0 vtrim2
+ vdda vssa tapsel5
xsel3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr3_4 tr3_3 tr3_2 tr3_1 tr3_0 trb3_4 trb3_3 trb3_2 trb3_1 trb3_0 vtrim3
+ vdda vssa tapsel5
xsel4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr4_4 tr4_3 tr4_2 tr4_1 tr4_0 trb4_4 trb4_3 trb4_2 trb4_1 trb4_0 vtrim4
+ vdda vssa tapsel5
xsel5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr5_4 tr5_3 tr5_2 tr5_1 tr5_0 trb5_4 trb5_3 trb5_2 trb5_1 trb5_0 vtrim5
+ vdda vssa tapsel5
xsel6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr6_4 tr6_3 tr6_2 tr6_1 tr6_0 trb6_4 trb6_3 trb6_2 trb6_1 trb6_0 vtrim6
+ vdda vssa tapsel5
xsel7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 tr7_4 tr7_3 tr7_2 tr7_1 tr7_0 trb7_4 trb7_3 trb7_2 trb7_1 trb7_0 vtrim7
+ vdda vssa tapsel5

* COMPARATORS
xcmp top_p top_n cf_p cf_n ff_p ff_n rt rc rch rcl rf rfh rfl tref vtrim0 vtrim1 vtrim2 vtrim3
+ vtrim4 vtrim5 vtrim6 vtrim7 sk_cs sk_cf sk_fs sk_ff rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 vdda vssa cmp_array

* RAIL BUFFERS
* The logic hangs up to 55 um of gate on a rail, which the comparator's output stage would charge
* from its own latch outputs. They sit on the logic supply with the gates they drive.
xbuf_p0 rp0 dec0 vddd vssa railbuf
xbuf_n0 rn0 dn0 vddd vssa railbuf
xbuf_p1 rp1 dec1 vddd vssa railbuf
xbuf_n1 rn1 dn1 vddd vssa railbuf
xbuf_p2 rp2 dec2 vddd vssa railbuf
xbuf_n2 rn2 dn2 vddd vssa railbuf
xbuf_p3 rp3 dec3 vddd vssa railbuf
xbuf_n3 rn3 dn3 vddd vssa railbuf
xbuf_p4 rp4 dec4 vddd vssa railbuf
xbuf_n4 rn4 dn4 vddd vssa railbuf
xbuf_p5 rp5 dec5 vddd vssa railbuf
xbuf_n5 rn5 dn5 vddd vssa railbuf
xbuf_p6 rp6 dec6 vddd vssa railbuf
xbuf_n6 rn6 dn6 vddd vssa railbuf
xbuf_p7 rp7 dec7 vddd vssa railbuf
xbuf_n7 rn7 dn7 vddd vssa railbuf

* WIRE LOADS
* rails from the array to seq and enc, about 40 um each
xw_dec0 dec0 vssa cparasitic C=5f
xw_dn0 dn0 vssa cparasitic C=5f
xw_dec1 dec1 vssa cparasitic C=5f
xw_dn1 dn1 vssa cparasitic C=5f
xw_dec2 dec2 vssa cparasitic C=5f
xw_dn2 dn2 vssa cparasitic C=5f
xw_dec3 dec3 vssa cparasitic C=5f
xw_dn3 dn3 vssa cparasitic C=5f
xw_dec4 dec4 vssa cparasitic C=5f
xw_dn4 dn4 vssa cparasitic C=5f
xw_dec5 dec5 vssa cparasitic C=5f
xw_dn5 dn5 vssa cparasitic C=5f
xw_dec6 dec6 vssa cparasitic C=5f
xw_dn6 dn6 vssa cparasitic C=5f
xw_dec7 dec7 vssa cparasitic C=5f
xw_dn7 dn7 vssa cparasitic C=5f
.ends adc_core
