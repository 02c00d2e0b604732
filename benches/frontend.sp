* Sampling front end and DAC: tracking, neutral pattern, moves, folds, gain losses and device stress

.include header.spice
.include ../../netlist/bootsw.spice
.include ../../netlist/foldsw.spice
.include ../../netlist/dac_driver.spice
.include ../../netlist/cdac.spice
.include ../../netlist/fine_ladder.spice
.include ../../../spice/dac.spice

.param fin=49e6 phase0=17.66 edge=50p track=2.0n
.param hi={vdd} lo=0

* SUPPLIES
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddf vddf 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}

* INPUT
* The input is at 60 degrees at the first sampling instant, and its sign alternates
* from sample to sample.
vinp sinp 0 sin({vdd/2} {vdd/4} {fin} 0 0 {phase0})
vinn sinn 0 sin({vdd/2} {vdd/4} {fin} 0 0 {phase0+180})
rinp sinp inp 50
rinn sinn inn 50

* CLOCKS
vsmp smp_s 0 pulse({hi} {lo} {track} {edge} {edge} {10n-track-edge} 10n)
vsmpb smpb_s 0 pulse({lo} {hi} {track} {edge} {edge} {10n-track-edge} 10n)
vboot en_s 0 pulse({hi} {lo} {track} {edge} {edge} {10n-track-edge} 10n)
vrst rst_s 0 pulse({lo} {hi} {track-0.1n} {edge} {edge} {10.1n-track-edge} 10n)
vrstf rstf_s 0 pulse({lo} {hi} 3.4n {edge} {edge} {3.7n-edge} 10n)
vfs fs_s 0 pulse({lo} {hi} 3.5n {edge} {edge} {3.5n-edge} 20n)
vfc fc_s 0 pulse({lo} {hi} 13.5n {edge} {edge} {3.5n-edge} 20n)
rsmp smp_s smp 50
rsmpb smpb_s smpb 50
rboot en_s en 50
rrst rst_s rst 50
rrstf rstf_s rstf 50
rfs fs_s fs 50
rfc fc_s fc 50

* DAC PATTERN
* Even periods (positive samples) move 8 unit steps up at 3.5 ns, 15 units the other
* way at 5 ns and back to neutral at 8 ns. Odd periods mirror the sides.
vp_u8 p_u8_s 0 pulse({hi} {lo} 3.5n {edge} {edge} {1.5n-edge} 20n)
vn_d8 n_d8_s 0 pulse({lo} {hi} 3.5n {edge} {edge} {1.5n-edge} 20n)
vp_d4 p_d4_s 0 pulse({lo} {hi} 5n {edge} {edge} {3n-edge} 20n)
vp_d2 p_d2_s 0 pulse({lo} {hi} 5n {edge} {edge} {3n-edge} 20n)
vp_d1 p_d1_s 0 pulse({lo} {hi} 5n {edge} {edge} {3n-edge} 20n)
vn_u4 n_u4_s 0 pulse({hi} {lo} 5n {edge} {edge} {3n-edge} 20n)
vn_u2 n_u2_s 0 pulse({hi} {lo} 5n {edge} {edge} {3n-edge} 20n)
vn_u1 n_u1_s 0 pulse({hi} {lo} 5n {edge} {edge} {3n-edge} 20n)
vp_d8 p_d8_s 0 pulse({lo} {hi} 13.5n {edge} {edge} {1.5n-edge} 20n)
vn_u8 n_u8_s 0 pulse({hi} {lo} 13.5n {edge} {edge} {1.5n-edge} 20n)
vp_u4 p_u4_s 0 pulse({hi} {lo} 15n {edge} {edge} {3n-edge} 20n)
vp_u2 p_u2_s 0 pulse({hi} {lo} 15n {edge} {edge} {3n-edge} 20n)
vp_u1 p_u1_s 0 pulse({hi} {lo} 15n {edge} {edge} {3n-edge} 20n)
vn_d4 n_d4_s 0 pulse({lo} {hi} 15n {edge} {edge} {3n-edge} 20n)
vn_d2 n_d2_s 0 pulse({lo} {hi} 15n {edge} {edge} {3n-edge} 20n)
vn_d1 n_d1_s 0 pulse({lo} {hi} 15n {edge} {edge} {3n-edge} 20n)
vp_c1 p_c1_s 0 {hi}
vn_c1 n_c1_s 0 {hi}
vp_r16 p_r16_s 0 {hi}
vn_r16 n_r16_s 0 {hi}
vp_r17 p_r17_s 0 {hi}
vn_r17 n_r17_s 0 {hi}
rp_u8 p_u8_s hbp_u8 50
rp_u4 p_u4_s hbp_u4 50
rp_u2 p_u2_s hbp_u2 50
rp_u1 p_u1_s hbp_u1 50
rp_d8 p_d8_s hbp_d8 50
rp_d4 p_d4_s hbp_d4 50
rp_d2 p_d2_s hbp_d2 50
rp_d1 p_d1_s hbp_d1 50
rp_c1 p_c1_s hbp_c1 50
rp_r16 p_r16_s hbp_r16 50
rp_r17 p_r17_s hbp_r17 50
rn_u8 n_u8_s hbn_u8 50
rn_u4 n_u4_s hbn_u4 50
rn_u2 n_u2_s hbn_u2 50
rn_u1 n_u1_s hbn_u1 50
rn_d8 n_d8_s hbn_d8 50
rn_d4 n_d4_s hbn_d4 50
rn_d2 n_d2_s hbn_d2 50
rn_d1 n_d1_s hbn_d1 50
rn_c1 n_c1_s hbn_c1 50
rn_r16 n_r16_s hbn_r16 50
rn_r17 n_r17_s hbn_r17 50

* FRONT END
xbs_p inp bus_p en vddb 0 bootsw
xbs_n inn bus_n en vddb 0 bootsw
xdac top_p top_n bus_p bus_n smp smpb
+ hbp_u8 hbp_u4 hbp_u2 hbp_u1 hbp_d8 hbp_d4 hbp_d2 hbp_d1 hbp_c1 hbp_r16 hbp_r17
+ hbn_u8 hbn_u4 hbn_u2 hbn_u1 hbn_d8 hbn_d4 hbn_d2 hbn_d1 hbn_c1 hbn_r16 hbn_r17
+ vcal vdda 0 dac
xladder vddl 0 vddl vcal fine_ladder

* TOP-PLATE RESET AND SIGN COMPARATOR LOAD
xrst_p top_p rst vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xrst_n top_n rst vddr vddr sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xcs_p top_p 0 cap_cmim w=2.5u l=2.5u m=1
xcs_n top_n 0 cap_cmim w=2.5u l=2.5u m=1

* COARSE FOLDS ONTO THE COARSE FLASH INPUTS
xfs_p top_n cf_p fs vddf 0 foldsw
xfs_n top_p cf_n fs vddf 0 foldsw
xfc_p top_p cf_p fc vddf 0 foldsw
xfc_n top_n cf_n fc vddf 0 foldsw
xrf_p cf_p rstf vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrf_n cf_n rstf vddr vddr sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 55 fF stands in for the four comparator inputs of the coarse flash.
xcf_p cf_p 0 cap_cmim w=6u l=6u m=1
xcf_n cf_n 0 cap_cmim w=6u l=6u m=1

* Every node is saved, because the stress section reads the internal nodes of
* every switch and driver.
.save all

.control
set noaskquit

* Results are kept in the const plot, so that they outlive each transient.
* Every measure is preset to 1e9, and a value still at 1e9 marks a failed one.
setplot const
let pi = 3.14159265358979
let fin = 49e6
let samples = 9
let top_diff = vector(9) * 0
let top_cm = vector(9) * 0
let v_in = vector(9) * 0
let v_slope = vector(9) * 0
let fold = vector(5) * 0
let move8 = vector(5) * 0
let move15 = vector(5) * 0
let move15_top = vector(5) * 0
let gain_c = vector(5) * 0
let gain_t = vector(5) * 0
let failed = 0
let count = 0
let run = 0
let lsb = 0
let switch_mw = 0
let fold_mw = 0
let dac_mw = 0
let reset_mw = 0
let clock_mw = 0
let smp_ff = 0
let smpb_ff = 0
let ladder_ua = 0
let top_over = 0
let top_over_at = 0
let flash_over = 0
let flash_over_at = 0
let devices = 0
let stress_gs = vector(256) * 0 + 1e9
let stress_gd = vector(256) * 0 + 1e9
let stress_gb = vector(256) * 0 + 1e9
let stress_junction = vector(256) * 0 + 1e9
let stress_time = vector(256) * 0 + 1e9
let stress_mim = 0
let bootsw_end = 0
let foldsw_end = 0
set stress_names = ( )

* The first run samples near +-60 degrees and carries the moves. The other two
* sample near the zero crossings and near 30 degrees, where the slope is steep.
foreach phase 17.66 146.3 171.3
  if const.run > 0
    alterparam phase0=$phase
    reset
    tran 2p 30n 0 10p
    let periods = 2
  else
    tran 2p 60n 0 10p
    let periods = 5
  end
  let vsup = v(vdda)[0]
  let lsb = vsup / 64
  let half = vsup / 2
  let phase_rad = $phase * const.pi / 180

* PER PERIOD, SKIPPING THE FIRST
  let k = 0
  while k < periods
    let t0 = (k + 1) * 10n
    let t = t0 + 1.7n
    let t_sample = 1e9
    meas tran t_sample when v(rst)=$&half cross=1 from=$&t
    let t = t0 + 3.45n
    let v_top_n = 1e9
    let v_top_p = 1e9
    meas tran v_top_n find v(top_n) at=$&t
    meas tran v_top_p find v(top_p) at=$&t
    if t_sample > 1e8 | v_top_n > 1e8 | v_top_p > 1e8
      let const.failed = const.failed + 1
    end
    let angle = 2 * const.pi * const.fin * t_sample + phase_rad
    let slot = const.count
    let const.top_diff[slot] = v_top_n - v_top_p
    let const.top_cm[slot] = (v_top_n + v_top_p) / 2
    let const.v_in[slot] = half * sin(angle)
    let const.v_slope[slot] = half * 2 * const.pi * const.fin * cos(angle)
    let const.count = const.count + 1

    if const.run = 0
      let flash = vector(6) * 0
      let top = vector(6) * 0
      let j = 0
      foreach offset 4.0n 4.95n 5.5n 6.95n 7.95n 9.45n
        let t = t0 + $offset
        let v_cf_p = 1e9
        let v_cf_n = 1e9
        let v_top_p = 1e9
        let v_top_n = 1e9
        meas tran v_cf_p find v(cf_p) at=$&t
        meas tran v_cf_n find v(cf_n) at=$&t
        meas tran v_top_p find v(top_p) at=$&t
        meas tran v_top_n find v(top_n) at=$&t
        if v_cf_p > 1e8 | v_cf_n > 1e8 | v_top_p > 1e8 | v_top_n > 1e8
          let const.failed = const.failed + 1
        end
        let flash[j] = v_cf_p - v_cf_n
        let top[j] = v_top_n - v_top_p
        let j = j + 1
      end
      let a_c = abs(flash[3] - flash[1]) / (30 * lsb)
      let const.gain_c[k] = a_c
      let const.gain_t[k] = abs(top[5] - top[4]) / (14 * lsb)
      let const.fold[k] = (flash[0] - flash[1]) / (a_c * lsb)
      let const.move8[k] = (top[0] - top[1]) / (a_c * lsb)
      let const.move15[k] = (flash[2] - flash[3]) / (a_c * lsb)
      let const.move15_top[k] = (top[2] - top[3]) / (a_c * lsb)
    end
    let k = k + 1
  end

* POWER AND CLOCK LOAD, FOUR PERIODS
  if const.run = 0
    let i_switch = 1e9
    let i_fold = 1e9
    let i_dac = 1e9
    let i_reset = 1e9
    let i_ladder = 1e9
    let p_clock = 1e9
    let q_smp = 1e9
    let q_smpb = 1e9
    meas tran i_switch avg i(vddb) from=20n to=60n
    meas tran i_fold avg i(vddf) from=20n to=60n
    meas tran i_dac avg i(vdda) from=20n to=60n
    meas tran i_reset avg i(vddr) from=20n to=60n
    meas tran i_ladder avg i(vddl) from=20n to=60n
    let clock = v(smp_s) * i(vsmp) + v(smpb_s) * i(vsmpb)
    meas tran p_clock avg clock from=20n to=60n
    meas tran q_smp integ i(vsmp) from=19.9n to=20.6n
    meas tran q_smpb integ i(vsmpb) from=19.9n to=20.6n
    if i_switch > 1e8 | i_fold > 1e8 | i_dac > 1e8 | i_reset > 1e8 | i_ladder > 1e8
      let const.failed = const.failed + 1
    end
    if p_clock > 1e8 | q_smp > 1e8 | q_smpb > 1e8
      let const.failed = const.failed + 1
    end
    let const.switch_mw = -i_switch * vsup * 1e3
    let const.fold_mw = -i_fold * vsup * 1e3
    let const.dac_mw = -i_dac * vsup * 1e3
    let const.reset_mw = -i_reset * vsup * 1e3
    let const.ladder_ua = -i_ladder * 1e6
    let const.clock_mw = -p_clock * 1e3
    let const.smp_ff = abs(q_smp) / vsup * 1e15
    let const.smpb_ff = abs(q_smpb) / vsup * 1e15
    let const.lsb = lsb

* OVERSHOOT ABOVE VDD, FOUR PERIODS
    let win = time ge 20n
    let top_peak = vecmax(v(top_p) * win)
    let x = vecmax(v(top_n) * win)
    let top_side = top_p
    if x > top_peak
      let top_peak = x
      let top_side = top_n
    end
    let flash_peak = vecmax(v(cf_p) * win)
    let x = vecmax(v(cf_n) * win)
    let flash_side = cf_p
    if x > flash_peak
      let flash_peak = x
      let flash_side = cf_n
    end
    let t_top = 1e9
    let t_flash = 1e9
    let level = top_peak - 1m
    meas tran t_top when top_side=$&level rise=1 from=20n
    let level = flash_peak - 1m
    meas tran t_flash when flash_side=$&level rise=1 from=20n
    if t_top > 1e8 | t_flash > 1e8
      let const.failed = const.failed + 1
    end
    let const.top_over = top_peak - vsup
    let const.flash_over = flash_peak - vsup
    let const.top_over_at = (t_top - 10n * floor(t_top / 10n)) * 1e9
    let const.flash_over_at = (t_flash - 10n * floor(t_flash / 10n)) * 1e9

* DEVICE STRESS, FOUR PERIODS
* Each cell table gives drain, gate, source and bulk of every MOS device, and
* each instance list the nets on the cell's pins. Both must follow the cells.
* The time over the oxide limit tells an edge's spike from a held level.
    let gnd = time * 0
    let oxide_limit = 1.45
    set bootsw_dev = ( m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 )
    set bootsw_d = ( in in cap gate boot gate shield pass pass pass enb enb )
    set bootsw_g = ( gate gate gate pass enb vdd enb en gate en en en )
    set bootsw_s = ( out boot vdd cap vss shield vss boot boot vdd vdd vss )
    set bootsw_b = ( vss vss cap cap vss vss vss vss vss vdd vdd vss )
    set foldsw_dev = ( m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 )
    set foldsw_d = ( b a cap gate boot gate enb enb pass pass pass )
    set foldsw_g = ( gate gate gate pass enb vdd en en en gate en )
    set foldsw_s = ( a boot vdd cap vss en vdd vss boot boot vdd )
    set foldsw_b = ( vss vss cap cap vss vss vdd vss vss vss vdd )
    set driver_dev = ( m1 m2 m3 m4 m5 m6 )
    set driver_d = ( bus out vdd up out down )
    set driver_g = ( smp smpb hib smp smpb hib )
    set driver_s = ( out bus up out down vlo )
    set driver_b = ( vss vdd vdd vdd vss vss )
    let n = 0

* bootstrapped input switches
    set on_in = ( inp inn )
    set on_out = ( bus_p bus_n )
    let i = 1
    foreach inst xbs_p xbs_n
      set net = $on_in[$&i]
      let node_in = {$net}
      set net = $on_out[$&i]
      let node_out = {$net}
      let node_en = en
      let node_vdd = vddb
      let node_vss = gnd
      foreach internal gate cap boot pass enb shield
        let node_{$internal} = gnd + 1e9
        let node_{$internal} = {$inst}.{$internal}
      end
      let node_c1 = node_cap - node_boot
      let x = 1e9
      let x = vecmax(abs(node_c1) * win)
      if x > const.stress_mim
        let const.stress_mim = x
        set worst_mim = "{$inst}.c1"
      end
      let k = 1
      foreach dev $bootsw_dev
        set term_drain = $bootsw_d[$&k]
        set term_gate = $bootsw_g[$&k]
        set term_source = $bootsw_s[$&k]
        set term_bulk = $bootsw_b[$&k]
        let const.stress_gs[n] = vecmax(abs(node_{$term_gate} - node_{$term_source}) * win)
        let const.stress_gd[n] = vecmax(abs(node_{$term_gate} - node_{$term_drain}) * win)
        let const.stress_gb[n] = vecmax(abs(node_{$term_gate} - node_{$term_bulk}) * win)
        let const.stress_junction[n] = vecmax(abs(node_{$term_drain} - node_{$term_bulk}) * win)
        let over = (abs(node_{$term_gate} - node_{$term_source}) gt oxide_limit) | (abs(node_{$term_gate} - node_{$term_drain}) gt oxide_limit)
        let t_over = 1e9
        meas tran t_over integ over from=20n to=60n
        let const.stress_time[n] = t_over * 1e12
        let x = 1e9
        let x = vecmax(abs(node_{$term_source} - node_{$term_bulk}) * win)
        if x > const.stress_junction[n]
          let const.stress_junction[n] = x
        end
        set stress_names = ( $stress_names {$inst}.$dev )
        let n = n + 1
        let k = k + 1
      end
      let i = i + 1
    end

    let const.bootsw_end = n

* folding switches
    set on_a = ( top_n top_p top_p top_n )
    set on_b = ( cf_p cf_n cf_p cf_n )
    set on_en = ( fs fs fc fc )
    let i = 1
    foreach inst xfs_p xfs_n xfc_p xfc_n
      set net = $on_a[$&i]
      let node_a = {$net}
      set net = $on_b[$&i]
      let node_b = {$net}
      set net = $on_en[$&i]
      let node_en = {$net}
      let node_vdd = vddf
      let node_vss = gnd
      foreach internal gate cap boot pass enb
        let node_{$internal} = gnd + 1e9
        let node_{$internal} = {$inst}.{$internal}
      end
      let node_c1 = node_cap - node_boot
      let x = 1e9
      let x = vecmax(abs(node_c1) * win)
      if x > const.stress_mim
        let const.stress_mim = x
        set worst_mim = "{$inst}.c1"
      end
      let k = 1
      foreach dev $foldsw_dev
        set term_drain = $foldsw_d[$&k]
        set term_gate = $foldsw_g[$&k]
        set term_source = $foldsw_s[$&k]
        set term_bulk = $foldsw_b[$&k]
        let const.stress_gs[n] = vecmax(abs(node_{$term_gate} - node_{$term_source}) * win)
        let const.stress_gd[n] = vecmax(abs(node_{$term_gate} - node_{$term_drain}) * win)
        let const.stress_gb[n] = vecmax(abs(node_{$term_gate} - node_{$term_bulk}) * win)
        let const.stress_junction[n] = vecmax(abs(node_{$term_drain} - node_{$term_bulk}) * win)
        let over = (abs(node_{$term_gate} - node_{$term_source}) gt oxide_limit) | (abs(node_{$term_gate} - node_{$term_drain}) gt oxide_limit)
        let t_over = 1e9
        meas tran t_over integ over from=20n to=60n
        let const.stress_time[n] = t_over * 1e12
        let x = 1e9
        let x = vecmax(abs(node_{$term_source} - node_{$term_bulk}) * win)
        if x > const.stress_junction[n]
          let const.stress_junction[n] = x
        end
        set stress_names = ( $stress_names {$inst}.$dev )
        let n = n + 1
        let k = k + 1
      end
      let i = i + 1
    end

    let const.foldsw_end = n

* bottom-plate drivers and DAC units
    foreach side p n
      foreach group u8 u4 u2 u1 d8 d4 d2 d1 c1 r16 r17
        set inst = "xdac.xdrv_{$side}_{$group}"
        set net = "xdac.b{$side}_{$group}"
        let node_out = {$net}
        set net = "bus_{$side}"
        let node_bus = {$net}
        set net = "hb{$side}_{$group}"
        let node_hib = {$net}
        let node_smp = smp
        let node_smpb = smpb
        let node_vdd = vdda
        let node_vlo = gnd
        let node_vss = gnd
        strcmp other "{$side}{$group}" nc1
        if $other = 0
          let node_vlo = vcal
        end
        let node_up = gnd + 1e9
        let node_down = gnd + 1e9
        let node_up = {$inst}.up
        let node_down = {$inst}.down
        set net = "top_{$side}"
        let x = 1e9
        let x = vecmax(abs({$net} - node_out) * win)
        if x > const.stress_mim
          let const.stress_mim = x
          set worst_mim = "xdac.xcap_{$side}.{$group}"
        end
        let k = 1
        foreach dev $driver_dev
          set term_drain = $driver_d[$&k]
          set term_gate = $driver_g[$&k]
          set term_source = $driver_s[$&k]
          set term_bulk = $driver_b[$&k]
          let const.stress_gs[n] = vecmax(abs(node_{$term_gate} - node_{$term_source}) * win)
          let const.stress_gd[n] = vecmax(abs(node_{$term_gate} - node_{$term_drain}) * win)
          let const.stress_gb[n] = vecmax(abs(node_{$term_gate} - node_{$term_bulk}) * win)
          let const.stress_junction[n] = vecmax(abs(node_{$term_drain} - node_{$term_bulk}) * win)
          let over = (abs(node_{$term_gate} - node_{$term_source}) gt oxide_limit) | (abs(node_{$term_gate} - node_{$term_drain}) gt oxide_limit)
          let t_over = 1e9
          meas tran t_over integ over from=20n to=60n
          let const.stress_time[n] = t_over * 1e12
          let x = 1e9
          let x = vecmax(abs(node_{$term_source} - node_{$term_bulk}) * win)
          if x > const.stress_junction[n]
            let const.stress_junction[n] = x
          end
          set stress_names = ( $stress_names {$inst}.$dev )
          let n = n + 1
          let k = k + 1
        end
      end
    end
    let const.devices = n
  end
  let const.run = const.run + 1
end

* SAMPLED ERROR AGAINST A_T V
* A common delay is fitted out first, because it only shifts the sampling
* instant. Fitting a gain error at 49 MHz as well gives the optimistic figure.
setplot const
let a_t = mean(gain_t)
let a_c = mean(gain_c)
let raw = (top_diff - a_t * v_in) / (a_t * lsb)
let rate = v_slope / lsb
let level = v_in / lsb
let delay = -mean(raw * rate) / mean(rate * rate)
let error = raw + delay * rate
let s_rr = mean(rate * rate)
let s_rl = mean(rate * level)
let s_ll = mean(level * level)
let s_er = mean(raw * rate)
let s_el = mean(raw * level)
let det = s_rr * s_ll - s_rl * s_rl
let delay2 = -(s_er * s_ll - s_el * s_rl) / det
let gain_error = (s_rr * s_el - s_rl * s_er) / det
let error2 = raw + delay2 * rate - gain_error * level

* PER SAMPLE
let k = 0
while k < samples
  let x = level[k]
  echo "input_lsb_$&k = $&x"
  let x = raw[k]
  echo "error_raw_lsb_$&k = $&x"
  let x = error[k]
  echo "error_lsb_$&k = $&x"
  let k = k + 1
end
let k = 0
while k < 5
  let x = top_cm[k]
  echo "top_cm_v_$&k = $&x"
  let x = fold[k]
  echo "fold_settle_lsb_$&k = $&x"
  let x = move15[k]
  echo "move15_settle_lsb_$&k = $&x"
  let x = gain_t[k]
  echo "a_t_$&k = $&x"
  let x = gain_c[k]
  echo "a_c_$&k = $&x"
  let k = k + 1
end

* SUMMARY
let x = delay * 1e12
echo "tracking_delay_ps = $&x"
let x = vecmax(abs(error))
echo "sample_error_lsb = $&x"
let x = vecmax(abs(error2))
echo "sample_error_gain_fit_lsb = $&x"
let x = gain_error * 100
echo "tracking_gain_error_pct = $&x"
let x = vecmax(abs(raw))
echo "sample_error_raw_lsb = $&x"
let x = mean(top_cm[0,4])
echo "top_cm_v = $&x"
let x = vecmax(abs(fold))
echo "fold_settle_lsb = $&x"
let x = vecmax(abs(move8))
echo "move8_settle_top_lsb = $&x"
let x = vecmax(abs(move15))
echo "move15_settle_lsb = $&x"
let x = vecmax(abs(move15_top))
echo "move15_settle_top_lsb = $&x"
echo "a_t = $&a_t"
echo "a_c = $&a_c"
echo "input_switch_power_mw = $&switch_mw"
echo "fold_switch_power_mw = $&fold_mw"
echo "dac_power_mw = $&dac_mw"
echo "reset_power_mw = $&reset_mw"
echo "sampling_clock_power_mw = $&clock_mw"
echo "smp_load_ff = $&smp_ff"
echo "smpb_load_ff = $&smpb_ff"
echo "ladder_current_ua = $&ladder_ua"
* WORST DEVICE
let k = 0
let gs = 0
let gd = 0
let gb = 0
let junction = 0
let cell_oxide = vector(3) * 0
let over_time = 0
set worst_time = none
while k < devices
  let j = k + 1
  set name = $stress_names[$&j]
  if stress_gs[k] > gs
    let gs = stress_gs[k]
    set worst_gs = $name
  end
  if stress_gd[k] > gd
    let gd = stress_gd[k]
    set worst_gd = $name
  end
  if stress_gb[k] > gb
    let gb = stress_gb[k]
    set worst_gb = $name
  end
  if stress_junction[k] > junction
    let junction = stress_junction[k]
    set worst_junction = $name
  end
  if stress_time[k] > over_time
    let over_time = stress_time[k]
    set worst_time = $name
  end
  let cell = 2
  if k < foldsw_end
    let cell = 1
  end
  if k < bootsw_end
    let cell = 0
  end
  if stress_gs[k] > cell_oxide[cell]
    let cell_oxide[cell] = stress_gs[k]
  end
  if stress_gd[k] > cell_oxide[cell]
    let cell_oxide[cell] = stress_gd[k]
  end
  let k = k + 1
end
if gs > 1e8 | gd > 1e8 | gb > 1e8 | junction > 1e8 | stress_mim > 1e8 | over_time > 1e8 | devices < 1
  let failed = failed + 1
end
echo "stress_devices = $&devices"
echo "gate_source_max_v = $&gs"
echo "gate_source_max_device = $worst_gs"
echo "gate_drain_max_v = $&gd"
echo "gate_drain_max_device = $worst_gd"
let x = cell_oxide[0]
echo "bootsw_oxide_max_v = $&x"
let x = cell_oxide[1]
echo "foldsw_oxide_max_v = $&x"
let x = cell_oxide[2]
echo "dac_driver_oxide_max_v = $&x"
echo "oxide_over_limit_ps = $&over_time"
echo "oxide_over_limit_device = $worst_time"
echo "gate_bulk_max_v = $&gb"
echo "gate_bulk_max_device = $worst_gb"
echo "junction_max_v = $&junction"
echo "junction_max_device = $worst_junction"
echo "mim_max_v = $&stress_mim"
echo "mim_max_device = $worst_mim"
let x = lsb * 64 + top_over
echo "top_peak_v = $&x"
echo "top_overshoot_v = $&top_over"
echo "top_overshoot_at_ns = $&top_over_at"
let x = lsb * 64 + flash_over
echo "flash_peak_v = $&x"
echo "flash_overshoot_v = $&flash_over"
echo "flash_overshoot_at_ns = $&flash_over_at"
echo "failed_measures = $&failed"
.endc

.end
