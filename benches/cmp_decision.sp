* Comparator decision time and rail exclusivity at small and large inputs

.include header.spice
.include ../../netlist/cmp.spice

.param edge=50p
.param cm={0.8*vdd}

* SUPPLY AND TAPS
* Both trim gates on one voltage and both reference gates on one tap, so the trip point is near zero.
vdda vdda 0 {vdd}
vtrim trim 0 {0.31*vdd}
vref ref 0 {0.7978*vdd}

* STROBE
vstrobe strobe_s 0 pulse(0 {vdd} 3.3n {edge} {edge} 7.15n 10n)
rstrobe strobe_s strobe 50

* FOUR COMPARATORS AT +30, +1, -1 AND -30 MV
vp30 p30 0 {cm+0.015}
vn30 n30 0 {cm-0.015}
vp1 p1 0 {cm+0.0005}
vn1 n1 0 {cm-0.0005}
x30 p30 n30 ref ref trim trim strobe dp30 dn30 vdda 0 cmp
x1 p1 n1 ref ref trim trim strobe dp1 dn1 vdda 0 cmp
xm1 n1 p1 ref ref trim trim strobe dpm1 dnm1 vdda 0 cmp
xm30 n30 p30 ref ref trim trim strobe dpm30 dnm30 vdda 0 cmp

* Each rail drives a sequencer gate input and its wire.
cdp30 dp30 0 5f
cdn30 dn30 0 5f
cdp1 dp1 0 5f
cdn1 dn1 0 5f
cdpm1 dpm1 0 5f
cdnm1 dnm1 0 5f
cdpm30 dpm30 0 5f
cdnm30 dnm30 0 5f

.tran 5p 26n

.control
run
* The second strobe (23.3 ns) is measured, after a full reset. A rail counts as risen at half the supply.
* Every measure first gets 1e9, so a value left at 1e9 marks a failed one.
let half = 0.5 * v(vdda)[0]
let t30 = 1e9
let t1 = 1e9
let tm1 = 1e9
let tm30 = 1e9
meas tran t30 when v(dp30)=$&half rise=1 from=23.3n
meas tran t1 when v(dp1)=$&half rise=1 from=23.3n
meas tran tm1 when v(dnm1)=$&half rise=1 from=23.3n
meas tran tm30 when v(dnm30)=$&half rise=1 from=23.3n
let decision_ns_30mv = (t30 - 23.3e-9) * 1e9
let decision_ns_1mv = (t1 - 23.3e-9) * 1e9
let decision_ns_minus_1mv = (tm1 - 23.3e-9) * 1e9
let decision_ns_minus_30mv = (tm30 - 23.3e-9) * 1e9
echo "decision_ns_30mv = $&decision_ns_30mv"
echo "decision_ns_1mv = $&decision_ns_1mv"
echo "decision_ns_minus_1mv = $&decision_ns_minus_1mv"
echo "decision_ns_minus_30mv = $&decision_ns_minus_30mv"

* The losing rail of each comparator must stay low through the decision.
let loser_max = 1e9
meas tran l30 max v(dn30) from=23.3n to=25.8n
meas tran l1 max v(dn1) from=23.3n to=25.8n
meas tran lm1 max v(dpm1) from=23.3n to=25.8n
meas tran lm30 max v(dpm30) from=23.3n to=25.8n
let loser_max = l30
if l1 > loser_max
  let loser_max = l1
end
if lm1 > loser_max
  let loser_max = lm1
end
if lm30 > loser_max
  let loser_max = lm30
end
echo "losing_rail_max_v = $&loser_max"
.endc

.end
