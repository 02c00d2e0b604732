* Comparator decision time through the rail buffers, with each rail loaded as the heaviest rail in seq and enc

.include header.spice
.include ../../netlist/cmp.spice
.include ../../netlist/railbuf.spice
.include ../../netlist/inv_1.spice
.include ../../netlist/inv_4.spice
.include ../../netlist/inv_8.spice
.include ../../netlist/nand3_4.spice
.include ../../netlist/aoi21_2.spice
.include ../../netlist/aoi21_4.spice
.include ../../netlist/oai211_4.spice
.include ../../netlist/nor2_1.spice
.include ../../netlist/tg_1.spice

.param edge=50p
.param cm={0.8*vdd}
* half an LSB at a fine flash input, where the gain loss is about 0.68
.param half_lsb={0.5*0.68*vdd/64}

* SUPPLY AND TAPS
* Both trim gates on one voltage and both reference gates on one tap, so the trip point is near zero.
vdda vdda 0 {vdd}
vtrim trim 0 {0.31*vdd}
vref ref 0 {0.7978*vdd}

* STROBE
* The bench edge reaches the comparators through the sequencer's gated strobe driver.
vstrobe strobe_s 0 pulse(0 {vdd} 2.7n {edge} {edge} 7.75n 10n)
rstrobe strobe_s strobe_in 50
xskb strobe_in vdda vdda skb vdda 0 nand3_4
xsk skb strobe vdda 0 inv_4

* RAIL LOAD
* dn of the coarse middle comparator: the gates it drives in seq and enc, the ready gate and the wire
.subckt rail_load rail vdd
xdn2b rail dn2b vdd 0 inv_8
xk4b 0 rail 0 k4b vdd 0 aoi21_4
xhbp_u2 0 rail 0 0 hbp_u2 vdd 0 oai211_4
xhbn_u2 0 rail 0 0 hbn_u2 vdd 0 oai211_4
xm0b 0 rail 0 m0b vdd 0 aoi21_2
xdone rail 0 done vdd 0 nor2_1
xt4a rail x4 0 vdd vdd 0 tg_1
xw rail 0 cparasitic C=5f
.ends

* COMPARATORS AT +30 MV, +1 MV, -1 MV AND MINUS HALF AN LSB
vp30 p30 0 {cm+0.015}
vn30 n30 0 {cm-0.015}
vp1 p1 0 {cm+0.0005}
vn1 n1 0 {cm-0.0005}
vph ph 0 {cm+half_lsb/2}
vnh nh 0 {cm-half_lsb/2}
x30 p30 n30 ref ref trim trim strobe rp30 rn30 vdda 0 cmp
x1 p1 n1 ref ref trim trim strobe rp1 rn1 vdda 0 cmp
xm1 n1 p1 ref ref trim trim strobe rpm1 rnm1 vdda 0 cmp
xmh nh ph ref ref trim trim strobe rpmh rnmh vdda 0 cmp

* RAIL BUFFERS AND LOADS
xbp30 rp30 dp30 vdda 0 railbuf
xbn30 rn30 dn30 vdda 0 railbuf
xbp1 rp1 dp1 vdda 0 railbuf
xbn1 rn1 dn1 vdda 0 railbuf
xbpm1 rpm1 dpm1 vdda 0 railbuf
xbnm1 rnm1 dnm1 vdda 0 railbuf
xbpmh rpmh dpmh vdda 0 railbuf
xbnmh rnmh dnmh vdda 0 railbuf
xlp30 dp30 vdda rail_load
xln30 dn30 vdda rail_load
xlp1 dp1 vdda rail_load
xln1 dn1 vdda rail_load
xlpm1 dpm1 vdda rail_load
xlnm1 dnm1 vdda rail_load
xlpmh dpmh vdda rail_load
xlnmh dnmh vdda rail_load

.tran 5p 32n

.control
run
* The second strobe (22.7 ns) is measured, after a full reset, from the middle of the bench edge.
* A rail counts as risen at half the supply. Every measure first gets 1e9, so a value left at 1e9
* marks a failed one.
let half = 0.5 * v(vdda)[0]
let edge_at = 22.725e-9
let t30 = 1e9
let t1 = 1e9
let tm1 = 1e9
let tmh = 1e9
let r1 = 1e9
let rm1 = 1e9
meas tran t30 when v(dp30)=$&half rise=1 from=22.7n
meas tran t1 when v(dp1)=$&half rise=1 from=22.7n
meas tran tm1 when v(dnm1)=$&half rise=1 from=22.7n
meas tran tmh when v(dnmh)=$&half rise=1 from=22.7n
meas tran r1 when v(rp1)=$&half rise=1 from=22.7n
meas tran rm1 when v(rnm1)=$&half rise=1 from=22.7n
let decision_ns_30mv = (t30 - edge_at) * 1e9
let decision_ns_1mv = (t1 - edge_at) * 1e9
let decision_ns_minus_1mv = (tm1 - edge_at) * 1e9
let decision_ns_half_lsb = (tmh - edge_at) * 1e9
let buffer_ns_1mv = (t1 - r1) * 1e9
let buffer_ns_minus_1mv = (tm1 - rm1) * 1e9
echo "decision_ns_30mv = $&decision_ns_30mv"
echo "decision_ns_1mv = $&decision_ns_1mv"
echo "decision_ns_minus_1mv = $&decision_ns_minus_1mv"
echo "decision_ns_half_lsb = $&decision_ns_half_lsb"
echo "buffer_ns_1mv = $&buffer_ns_1mv"
echo "buffer_ns_minus_1mv = $&buffer_ns_minus_1mv"

* The losing rail of each comparator must stay low through the decision.
let loser_max = 1e9
meas tran l30 max v(dn30) from=22.7n to=25.2n
meas tran l1 max v(dn1) from=22.7n to=25.2n
meas tran lm1 max v(dpm1) from=22.7n to=25.2n
meas tran lmh max v(dpmh) from=22.7n to=25.2n
let loser_max = l30
if l1 > loser_max
  let loser_max = l1
end
if lm1 > loser_max
  let loser_max = lm1
end
if lmh > loser_max
  let loser_max = lmh
end
echo "losing_rail_max_v = $&loser_max"

* Reset: the latest buffered rail back below half the supply after the strobe falls at 30.5 ns
meas tran f1 when v(dp1)=$&half fall=1 from=30.5n
meas tran fm1 when v(dnm1)=$&half fall=1 from=30.5n
let rail_reset_ns = (f1 - 30.525e-9) * 1e9
if fm1 > f1
  let rail_reset_ns = (fm1 - 30.525e-9) * 1e9
end
echo "rail_reset_ns = $&rail_reset_ns"
.endc

.end
