.subckt cmp_array top_p top_n cf_p cf_n ff_p ff_n rt rc rch rcl rf rfh rfl tref
+ vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7 sk_cs sk_cf sk_fs sk_ff
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd vss

* COARSE SIGN
xcs top_n top_p rt rt vtrim0 tref sk_cs dp0 dn0 vdd vss cmp

* COARSE FLASH
xc0 cf_p cf_n rcl rch vtrim1 tref sk_cf dp1 dn1 vdd vss cmp
xc1 cf_p cf_n rc rc vtrim2 tref sk_cf dp2 dn2 vdd vss cmp
xc2 cf_p cf_n rch rcl vtrim3 tref sk_cf dp3 dn3 vdd vss cmp

* FINE SIGN
xfs cf_p cf_n rc rc vtrim4 tref sk_fs dp4 dn4 vdd vss cmp

* FINE FLASH
xf0 ff_p ff_n rfl rfh vtrim5 tref sk_ff dp5 dn5 vdd vss cmp
xf1 ff_p ff_n rf rf vtrim6 tref sk_ff dp6 dn6 vdd vss cmp
xf2 ff_p ff_n rfh rfl vtrim7 tref sk_ff dp7 dn7 vdd vss cmp

.ends cmp_array
