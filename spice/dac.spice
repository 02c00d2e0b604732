.subckt dac top_p top_n bus_p bus_n smp smpb
+ hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17
+ hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
+ vcal vdd vss

* CAPACITOR ARRAYS
xcap_p top_p bp_u8 bp_u4 bp_u2 bp_u1 bp_d8 bp_d4 bp_d2 bp_d1 bp_c1 bp_r16 bp_r17 cdac
xcap_n top_n bn_u8 bn_u4 bn_u2 bn_u1 bn_d8 bn_d4 bn_d2 bn_d1 bn_c1 bn_r16 bn_r17 cdac

* P SIDE DRIVERS
* One driver copy per four units keeps the tracking time constant of every
* unit about equal: m = 2 for 8 units, m = 4 for 16 and 17, m = 1 up to 4.
xdrv_p_u8 bp_u8 bus_p smp smpb hbp_u8 vdd vss vss dac_driver m=2
xdrv_p_u4 bp_u4 bus_p smp smpb hbp_u4 vdd vss vss dac_driver m=1
xdrv_p_u2 bp_u2 bus_p smp smpb hbp_u2 vdd vss vss dac_driver m=1
xdrv_p_u1 bp_u1 bus_p smp smpb hbp_u1 vdd vss vss dac_driver m=1
xdrv_p_d8 bp_d8 bus_p smp smpb hbp_d8 vdd vss vss dac_driver m=2
xdrv_p_d4 bp_d4 bus_p smp smpb hbp_d4 vdd vss vss dac_driver m=1
xdrv_p_d2 bp_d2 bus_p smp smpb hbp_d2 vdd vss vss dac_driver m=1
xdrv_p_d1 bp_d1 bus_p smp smpb hbp_d1 vdd vss vss dac_driver m=1
xdrv_p_c1 bp_c1 bus_p smp smpb hbp_c1 vdd vss vss dac_driver m=1
xdrv_p_r16 bp_r16 bus_p smp smpb hbp_r16 vdd vss vss dac_driver m=4
xdrv_p_r17 bp_r17 bus_p smp smpb hbp_r17 vdd vss vss dac_driver m=4

* N SIDE DRIVERS
* Same copies; the calibration unit falls to vcal instead of vss.
xdrv_n_u8 bn_u8 bus_n smp smpb hbn_u8 vdd vss vss dac_driver m=2
xdrv_n_u4 bn_u4 bus_n smp smpb hbn_u4 vdd vss vss dac_driver m=1
xdrv_n_u2 bn_u2 bus_n smp smpb hbn_u2 vdd vss vss dac_driver m=1
xdrv_n_u1 bn_u1 bus_n smp smpb hbn_u1 vdd vss vss dac_driver m=1
xdrv_n_d8 bn_d8 bus_n smp smpb hbn_d8 vdd vss vss dac_driver m=2
xdrv_n_d4 bn_d4 bus_n smp smpb hbn_d4 vdd vss vss dac_driver m=1
xdrv_n_d2 bn_d2 bus_n smp smpb hbn_d2 vdd vss vss dac_driver m=1
xdrv_n_d1 bn_d1 bus_n smp smpb hbn_d1 vdd vss vss dac_driver m=1
xdrv_n_c1 bn_c1 bus_n smp smpb hbn_c1 vdd vcal vss dac_driver m=1
xdrv_n_r16 bn_r16 bus_n smp smpb hbn_r16 vdd vss vss dac_driver m=4
xdrv_n_r17 bn_r17 bus_n smp smpb hbn_r17 vdd vss vss dac_driver m=4

.ends dac
