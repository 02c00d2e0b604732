.subckt enc ck dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 d5 d4 d3 d2 d1 d0 vddd vss

* WRITE PULSE
* Three minimum stages after the rising edge of ck set a pulse of about 0.15 ns at tt. It closes about
* 0.6 ns after clk_s rises at ss_cold, and the decisions hold until 0.5 to 1.1 ns after their strobes
* fall at 10.5 ns, so a fine flash decision that arrives after the rising clk_s is still taken.
xckd1 ck ckd1 vddd vss inv_1
xckd2 ckd1 ckd2 vddd vss inv_1
xckd3 ckd2 ckd3 vddd vss inv_1
xpb ck ckd3 pb vddd vss nand2_4
xp pb p vddd vss inv_4

* DECISION REGISTER
* Pulsed latches on the raw decisions, with a clocked feedback that holds them through power-down.
* The code is encoded after the register from each decision and its inverse only, so a rail that
* rises while the latch is open moves one bit, and an undecided comparator reads as below. Each
* latch node drives one inverter, so its gate can flip it within the pulse.
xw0 dp0 q0 p pb vddd vss tg_1
xo0 q0 qb0 vddd vss inv_1
xk0 qb0 pb p q0 vddd vss tinv_1
xw1 dp1 q1 p pb vddd vss tg_1
xo1 q1 qb1 vddd vss inv_1
xk1 qb1 pb p q1 vddd vss tinv_1
xw2 dp2 q2 p pb vddd vss tg_1
xo2 q2 qb2 vddd vss inv_1
xk2 qb2 pb p q2 vddd vss tinv_1
xw3 dp3 q3 p pb vddd vss tg_1
xo3 q3 qb3 vddd vss inv_1
xk3 qb3 pb p q3 vddd vss tinv_1
xw4 dp4 q4 p pb vddd vss tg_1
xo4 q4 qb4 vddd vss inv_1
xk4 qb4 pb p q4 vddd vss tinv_1
xw5 dp5 q5 p pb vddd vss tg_1
xo5 q5 qb5 vddd vss inv_1
xk5 qb5 pb p q5 vddd vss tinv_1
xw6 dp6 q6 p pb vddd vss tg_1
xo6 q6 qb6 vddd vss inv_1
xk6 qb6 pb p q6 vddd vss tinv_1
xw7 dp7 q7 p pb vddd vss tg_1
xo7 q7 qb7 vddd vss inv_1
xk7 qb7 pb p q7 vddd vss tinv_1
xa0 qb0 a0 vddd vss inv_1
xa1 qb1 a1 vddd vss inv_1
xa2 qb2 a2 vddd vss inv_1
xa3 qb3 a3 vddd vss inv_1
xa4 qb4 a4 vddd vss inv_1
xa5 qb5 a5 vddd vss inv_1
xa6 qb6 a6 vddd vss inv_1
xa7 qb7 a7 vddd vss inv_1

* CODE
* m0 = a1 qb2 + a3 and f0 = a5 qb6 + a7. sr = s xor r is also the inverted d2.
xm0b a1 qb2 a3 m0b vddd vss aoi21_2
xm0 m0b m0 vddd vss inv_2
xf0b a5 qb6 a7 f0b vddd vss aoi21_2
xf0 f0b f0 vddd vss inv_2
xsr a0 a4 qb0 qb4 sr vddd vss aoi22_2
xsrb sr srb vddd vss inv_2

* SELECTION AND OUTPUTS
xt4a qb2 x4 a0 qb0 vddd vss tg_1
xt4b a2 x4 qb0 a0 vddd vss tg_1
xt3a m0b x3 a0 qb0 vddd vss tg_1
xt3b m0 x3 qb0 a0 vddd vss tg_1
xt1a a6 x1 sr srb vddd vss tg_1
xt1b qb6 x1 srb sr vddd vss tg_1
xt0a f0 x0 sr srb vddd vss tg_1
xt0b f0b x0 srb sr vddd vss tg_1
xd5 qb0 d5 vddd vss inv_1
xd4 x4 d4 vddd vss inv_1
xd3 x3 d3 vddd vss inv_1
xd2 sr d2 vddd vss inv_1
xd1 x1 d1 vddd vss inv_1
xd0 x0 d0 vddd vss inv_1

* WIRE LOADS
xw_p p vss cparasitic C=2f
xw_pb pb vss cparasitic C=2f
.ends enc
