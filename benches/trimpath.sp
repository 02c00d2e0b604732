trim path of one comparator: code sweep and binary-search steps at converter timing

.param edge=50p

* SUPPLY AND LADDER
vdda vdda 0 {vdd}
vpd pd 0 0
xladder vdda 0 pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 rt rc rch rcl rf rfh rfl trim_ladder
xtref t16 t15 tref 0 tref_div

* SELECTOR AND COMPARATOR
* The inputs sit at the flash-input common mode with both reference gates on one tap, as in the trim bench.
xsel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 vtrim vdda 0 tapsel5
vinp inp 0 {0.8*vdd}
vinn inn 0 {0.8*vdd}
xcmp inp inn rc rc vtrim tref strobe dp dn vdda 0 cmp
cdp dp 0 5f
cdn dn 0 5f

* OTHER SEVEN COMPARATORS ON TREF
rtref tref tref_load 1k
ctref tref_load 0 {7*180f}

* STROBE OF THE COARSE SIGN
* A code changes as the strobe falls, so the refresh has the 2.2 ns reset of the earliest comparator.
vstrobe strobe_s 0 pulse(0 {vdd} 2.7n {edge} {edge} 7.75n 10n)
rstrobe strobe_s strobe 50

* CODE
* Codes 0 to 31 for two periods each, then the steps of a binary search for 3 periods each.
* Each bit is a counter pulse for the sweep in series with a step list for the search.
vsweep0 b0_sweep 0 pulse(0 {vdd} 20.5n {edge} {edge} 19.95n 40n 16)
vsweep1 b1_sweep 0 pulse(0 {vdd} 40.5n {edge} {edge} 39.95n 80n 8)
vsweep2 b2_sweep 0 pulse(0 {vdd} 80.5n {edge} {edge} 79.95n 160n 4)
vsweep3 b3_sweep 0 pulse(0 {vdd} 160.5n {edge} {edge} 159.95n 320n 2)
vsweep4 b4_sweep 0 pulse(0 {vdd} 320.5n {edge} {edge} 319.95n 640n 1)
vsearch0 b0_s b0_sweep pwl(0 0 760.5n {0*vdd} 760.55n {1*vdd} 790.5n {1*vdd} 790.55n {0*vdd} 910.5n {0*vdd} 910.55n {1*vdd})
vsearch1 b1_s b1_sweep pwl(0 0 730.5n {0*vdd} 730.55n {1*vdd} 760.5n {1*vdd} 760.55n {0*vdd} 880.5n {0*vdd} 880.55n {1*vdd})
vsearch2 b2_s b2_sweep pwl(0 0 700.5n {0*vdd} 700.55n {1*vdd} 790.5n {1*vdd} 790.55n {0*vdd} 850.5n {0*vdd} 850.55n {1*vdd} 880.5n {1*vdd} 880.55n {0*vdd})
vsearch3 b3_s b3_sweep pwl(0 0 670.5n {0*vdd} 670.55n {1*vdd} 700.5n {1*vdd} 700.55n {0*vdd} 820.5n {0*vdd} 820.55n {1*vdd})
vsearch4 b4_s b4_sweep pwl(0 0 640.5n {0*vdd} 640.55n {1*vdd} 820.5n {1*vdd} 820.55n {0*vdd})
rb0 b0_s b0 50
bbb0 bb0_s 0 v={vdd}-v(b0_s)
rbb0 bb0_s bb0 50
rb1 b1_s b1 50
bbb1 bb1_s 0 v={vdd}-v(b1_s)
rbb1 bb1_s bb1 50
rb2 b2_s b2 50
bbb2 bb2_s 0 v={vdd}-v(b2_s)
rbb2 bb2_s bb2 50
rb3 b3_s b3 50
bbb3 bb3_s 0 v={vdd}-v(b3_s)
rbb3 bb3_s bb3 50
rb4 b4_s b4 50
bbb4 bb4_s 0 v={vdd}-v(b4_s)
rbb4 bb4_s bb4 50

.tran 10p 940n

.control
run
linearize v(xcmp.gt)
let dt = time[1] - time[0]

* SWEEP
* The gate of every code at the second strobe after it is set
let gate = vector(32)
let k = 0
while k < 32
  let index = floor(((2 * k + 1) * 10e-9 + 2.7e-9) / dt + 0.5)
  let gate[k] = v(xcmp.gt)[index]
  let k = k + 1
end
let reversals = 0
let step_max = 0
let k = 1
while k < 32
  let step = gate[k] - gate[k - 1]
  if step < 0
    let reversals = reversals + 1
  end
  if abs(step) > step_max
    let step_max = abs(step)
  end
  let k = k + 1
end
let step_mean = (gate[31] - gate[0]) / 31
let gate_step_ratio_max = step_max / step_mean
let gate_span_mv = 1e3 * (gate[31] - gate[0])
echo "gate_reversals = $&reversals"
echo "gate_step_ratio_max = $&gate_step_ratio_max"
echo "gate_span_mv = $&gate_span_mv"

* SEARCH STEPS
* The gate at the first and second strobes after each change, against the third, in codes of the
* swept gate voltages
compose codes values 16 24 20 22 21 16 8 12 10 11
let first_max = 0
let second_max = 0
let k = 1
while k < 10
  let start = 640e-9 + k * 30e-9 + 2.7e-9
  let first = v(xcmp.gt)[floor(start / dt + 0.5)]
  let second = v(xcmp.gt)[floor((start + 10e-9) / dt + 0.5)]
  let last = v(xcmp.gt)[floor((start + 20e-9) / dt + 0.5)]
  let new = codes[k]
  let old = codes[k - 1]
  let code_step = abs(gate[new] - gate[old]) / abs(new - old)
  if abs(first - last) / code_step > first_max
    let first_max = abs(first - last) / code_step
  end
  if abs(second - last) / code_step > second_max
    let second_max = abs(second - last) / code_step
  end
  let k = k + 1
end
echo "residual_first_codes = $&first_max"
echo "residual_second_codes = $&second_max"
.endc

.end
