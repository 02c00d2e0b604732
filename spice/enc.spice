.subckt enc ck dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7 d5 d4 d3 d2 d1 d0
+ vddd vss

* WRITE PULSE
* Three minimum stages after the rising edge of ck set a pulse of about 0.12 ns at tt, which
* ends before the decisions start to reset.
xckd1 ck ckd1 vddd vss inv_1
xckd2 ckd1 ckd2 vddd vss inv_1
xckd3 ckd2 ckd3 vddd vss inv_1
xpb ck ckd3 pb vddd vss nand2_4
xp pb p vddd vss inv_4

* CODE
* m0 = dp1 dn2 + dp3 and f0 = dp5 dn6 + dp7. sr = s xor r is also the inverted d2.
xm0b dp1 dn2 dp3 m0b vddd vss aoi21_2
xm0 m0b m0 vddd vss inv_2
xf0b dp5 dn6 dp7 f0b vddd vss aoi21_2
xf0 f0b f0 vddd vss inv_2
xsr dp0 dp4 dn0 dn4 sr vddd vss aoi22_2
xsrb sr srb vddd vss inv_2

* SELECTION
* The sign selects with dp0 and its inverse, never with dn0, because both rails are low while the
* decisions reset and two gates would then join m0 and m0b.
xs0b dp0 s0b vddd vss inv_2
xt4a dn2 x4 dp0 s0b vddd vss tg_1
xt4b dp2 x4 s0b dp0 vddd vss tg_1
xt3a m0b x3 dp0 s0b vddd vss tg_1
xt3b m0 x3 s0b dp0 vddd vss tg_1
xt1a dp6 x1 sr srb vddd vss tg_1
xt1b dn6 x1 srb sr vddd vss tg_1
xt0a f0 x0 sr srb vddd vss tg_1
xt0b f0b x0 srb sr vddd vss tg_1

* OUTPUT REGISTER
* Pulsed latches, with a clocked feedback that holds the code through power-down.
xw5 dn0 q5 p pb vddd vss tg_1
xo5 q5 d5 vddd vss inv_1
xk5 d5 pb p q5 vddd vss tinv_1
xw4 x4 q4 p pb vddd vss tg_1
xo4 q4 d4 vddd vss inv_1
xk4 d4 pb p q4 vddd vss tinv_1
xw3 x3 q3 p pb vddd vss tg_1
xo3 q3 d3 vddd vss inv_1
xk3 d3 pb p q3 vddd vss tinv_1
xw2 sr q2 p pb vddd vss tg_1
xo2 q2 d2 vddd vss inv_1
xk2 d2 pb p q2 vddd vss tinv_1
xw1 x1 q1 p pb vddd vss tg_1
xo1 q1 d1 vddd vss inv_1
xk1 d1 pb p q1 vddd vss tinv_1
xw0 x0 q0 p pb vddd vss tg_1
xo0 q0 d0 vddd vss inv_1
xk0 d0 pb p q0 vddd vss tinv_1

* WIRE LOADS
xw_p p vss cparasitic C=2f
xw_pb pb vss cparasitic C=2f
xw_q5 q5 vss cparasitic C=0.5f
xw_q4 q4 vss cparasitic C=0.5f
xw_q3 q3 vss cparasitic C=0.5f
xw_q2 q2 vss cparasitic C=0.5f
xw_q1 q1 vss cparasitic C=0.5f
xw_q0 q0 vss cparasitic C=0.5f
.ends enc
