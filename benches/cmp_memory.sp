* Comparator memory of its last decision at the converter's reset timing

.include header.spice
.include ../../netlist/cmp.spice
.include ../../netlist/nand2_1.spice
.include ../../netlist/inv_2.spice

.param edge=50p
.param period=10n
.param cm={0.8*vdd}
.param wire=20f
* probe grid, swept once after high presets and once after low presets
.param probes=101
.param probe_start=-5m
.param probe_step=0.1m
.param preset=30m
.param input_change=1n

* SUPPLIES AND TAPS
* Both trim gates on one voltage and both reference gates on one tap, so the trip point is near zero.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtrim trim 0 {0.31*vdd}
vref ref 0 {0.7978*vdd}

* STROBE
* It rises at 2.7 ns and falls 0.5 ns into the next period, which leaves the converter's 2.2 ns of reset.
vstrobe strobe_s 0 pulse(0 {vddd} 2.7n {edge} {edge} {7.8n-edge} {period})
rstrobe strobe_s strobe 50
xskb strobe vddd skb vddd 0 nand2_1
xsk skb clk vddd 0 inv_2

* INPUT
* Conversion k is a preset for even k and a probe for odd k, and the input starts at the first preset.
* Each level is reached with a 50 ps ramp during the reset, 1 ns into the period of its conversion. The
* steps use u() instead of floor() of a ratio, because a B-source divides by a parameter through its
* reciprocal and floor(3/3) can come out as 0.
.func pair(k) {floor(max(k, 0)/2)}
.func odd(k) {u(max(k, 0) - 2*pair(k) - 0.5)}
.func after_low(k) {u(pair(k) - probes + 0.5)}
.func level(k) {odd(k)*(probe_start + probe_step*(pair(k) - probes*after_low(k))) + (1 - odd(k))*preset*(1 - 2*after_low(k))}
.func conversion(t) {floor((t - input_change)/period)}
.func ramp(t) {min(1, max(0, (t - input_change - period*conversion(t))/edge))}
bvin vin 0 v = level(conversion(time) - 1) + (level(conversion(time)) - level(conversion(time) - 1))*ramp(time)
binp inp 0 v = cm + 0.5*v(vin)
binn inn 0 v = cm - 0.5*v(vin)

* COMPARATOR
xc inp inn ref ref trim trim clk dp dn vdda 0 cmp
* 20 fF on each integration node stands for the extracted wiring of the drawn array.
xwxn xc.xn 0 cparasitic c={wire}
xwxp xc.xp 0 cparasitic c={wire}

* RAIL LOADS
* Each rail drives the input of its rail buffer and its wire.
xbp dp dpb vddd 0 inv_2
xbn dn dnb vddd 0 inv_2
cdp dp 0 1f
cdn dn 0 1f

.save v(vin) v(clk) v(dp) v(dn) v(xc.xn) v(xc.xp)
.tran 5p {(4*probes + 1)*period} 0 20p

.control
set noaskquit
run

* LEVELS AND DECISIONS
* Every conversion is read on a uniform 5 ps grid, its input at the strobe's rising edge and its rails
* 0.2 ns before the strobe falls, when exactly one rail must be high.
linearize v(vin) v(dp) v(dn) v(xc.xn) v(xc.xp)
let failed = 0
let pulse = @vstrobe[pulse]
let strobe_at = pulse[2]
let period = pulse[6]
let supply = @vdda[dc]
let half = 0.5 * supply
let step = time[1] - time[0]
let read_after = pulse[3] + pulse[5] - 0.2n
let conversions = floor((time[length(time) - 1] - strobe_at - read_after) / period) + 1
let level = vector(conversions) * 0
let decided = vector(conversions) * 0
let droop = vector(conversions) * 0
let gap = vector(conversions) * 0
let k = 0
while k < conversions
  let at = floor((k * period + strobe_at) / step + 0.5)
  let read = floor((k * period + strobe_at + read_after) / step + 0.5)
  let level[k] = v(vin)[at]
  let droop[k] = supply - v(xc.xn)[at]
  if v(xc.xp)[at] < v(xc.xn)[at]
    let droop[k] = supply - v(xc.xp)[at]
  end
  let gap[k] = abs(v(xc.xn)[at] - v(xc.xp)[at])
  let high = v(dp)[read] gt half & v(dn)[read] lt half
  let low = v(dn)[read] gt half & v(dp)[read] lt half
  if high
    let decided[k] = 1
  end
  if high = 0 & low = 0
    echo "error = conversion $&k has no single rail high before the strobe falls"
    let failed = 1
  end
  let k = k + 1
end

* PROBES AFTER EACH PRESET
* A preset is any level beyond 10 mV, and it must have decided its own sign. The reset figures are the
* largest drop of xn or xp below the supply and the largest gap between them at a probe's strobe.
let high_probe = vector(conversions) * 0
let high_decided = vector(conversions) * 0
let high_conversion = vector(conversions) * 0
let low_probe = vector(conversions) * 0
let low_decided = vector(conversions) * 0
let low_conversion = vector(conversions) * 0
let high_count = 0
let low_count = 0
let probe_droop = 0
let probe_gap = 0
let k = 1
while k < conversions
  if abs(level[k]) < 10m & abs(level[k - 1]) > 10m
    if (level[k - 1] > 0) ne (decided[k - 1] > 0.5)
      echo "error = the preset before conversion $&k decided against its sign"
      let failed = 1
    end
    if droop[k] > probe_droop
      let probe_droop = droop[k]
    end
    if gap[k] > probe_gap
      let probe_gap = gap[k]
    end
    if level[k - 1] > 0
      let high_probe[high_count] = level[k]
      let high_decided[high_count] = decided[k]
      let high_conversion[high_count] = k
      let high_count = high_count + 1
    else
      let low_probe[low_count] = level[k]
      let low_decided[low_count] = decided[k]
      let low_conversion[low_count] = k
      let low_count = low_count + 1
    end
  end
  let k = k + 1
end

* TRIP POINTS
* The probe must rise through its grid and its decision must change exactly once, from low to high.
* The trip point lies midway between the two probes either side of that change.
* Timed probes 0 and 1 are at 1 mV, after high and after low presets, and timed probes 2 and 3 are the
* first at least 1 mV above the trip point of each.
let trip_mv = vector(2) + 1e9
let start = vector(4) + 1e9
let rail = vector(4)
foreach after high low
  if $after eq high
    let probe = high_probe
    let decision = high_decided
    let conversion = high_conversion
    let count = high_count
    let index = 0
  else
    let probe = low_probe
    let decision = low_decided
    let conversion = low_conversion
    let count = low_count
    let index = 1
  end
  let changes = 0
  let i = 1
  while i < count
    let at = conversion[i]
    if probe[i] <= probe[i - 1]
      echo "error = the probe grid after $after presets does not rise at conversion $&at"
      let failed = 1
    end
    if decision[i] ne decision[i - 1]
      let changes = changes + 1
      if decision[i] > 0.5
        let trip_mv[index] = 500 * (probe[i] + probe[i - 1])
      else
        echo "error = the decision after $after presets falls as the probe rises at conversion $&at"
        let failed = 1
      end
    end
    let i = i + 1
  end
  if changes = 0
    echo "error = no crossing on the probe grid after $after presets"
    let failed = 1
  end
  if changes > 1
    echo "error = more than one crossing on the probe grid after $after presets"
    let failed = 1
  end

  * timed probes, searched downwards so that the first above the trip point is kept
  let i = count - 1
  while i >= 0
    if abs(probe[i] - 1m) < 1u
      let start[index] = conversion[i] * period + strobe_at
      let rail[index] = decision[i]
    end
    if probe[i] > trip_mv[index] * 1m + 1m - 1u
      let start[index + 2] = conversion[i] * period + strobe_at
      let rail[index + 2] = decision[i]
    end
    let i = i - 1
  end
end

* DECISION TIMES
* From the start of the strobe's source edge to the deciding rail at half supply
let time_ns = vector(4) + 1e9
let case = 0
while case < 4
  let from = start[case]
  let rising = 1e9
  if from < 1
    if rail[case] > 0.5
      meas tran rising when v(dp)=$&half rise=1 from=$&from
    else
      meas tran rising when v(dn)=$&half rise=1 from=$&from
    end
  end
  if rising > 1e8
    echo "error = no decision time for timed probe $&case"
    let failed = 1
  else
    let time_ns[case] = (rising - from) * 1e9
  end
  let case = case + 1
end

* RESULTS
let trip_after_high_mv = trip_mv[0]
let trip_after_low_mv = trip_mv[1]
let memory_shift_mv = trip_mv[0] - trip_mv[1]
let decision_ns_1mv = time_ns[0]
if time_ns[1] > time_ns[0]
  let decision_ns_1mv = time_ns[1]
end
let decision_ns_1mv_after_high = time_ns[0]
let decision_ns_1mv_after_low = time_ns[1]
let decision_ns_over_trip_after_high = time_ns[2]
let decision_ns_over_trip_after_low = time_ns[3]
let reset_droop_mv = probe_droop * 1e3
let reset_gap_mv = probe_gap * 1e3
if trip_after_high_mv > 1e8 | trip_after_low_mv > 1e8 | decision_ns_1mv > 1e8
  let failed = 1
end
if failed
  echo "error = memory figures not printed"
  quit 1
end
echo "trip_after_high_mv = $&trip_after_high_mv"
echo "trip_after_low_mv = $&trip_after_low_mv"
echo "memory_shift_mv = $&memory_shift_mv"
echo "decision_ns_1mv = $&decision_ns_1mv"
echo "decision_ns_1mv_after_high = $&decision_ns_1mv_after_high"
echo "decision_ns_1mv_after_low = $&decision_ns_1mv_after_low"
echo "decision_ns_over_trip_after_high = $&decision_ns_over_trip_after_high"
echo "decision_ns_over_trip_after_low = $&decision_ns_over_trip_after_low"
echo "reset_droop_mv = $&reset_droop_mv"
echo "reset_gap_mv = $&reset_gap_mv"
quit 0
.endc

.end
