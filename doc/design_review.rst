Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and later by a second reading of the plan.
Each row is a fault that a concrete case showed, with its fix and the run
of this project that covers it. Rows 1 to 8 come from the first review,
rows 9 to 13 from a second reading of the plan, rows 14 to 19 from the
review of the changed plan (strobe times, flash-input resets, DAC groups,
calibration states and the half-step raise), and rows 20 to 23 from the
review of the changed trim path (two ladder strings, refresh switches
driven from the inverted strobe), and rows 24 to 29 from the review of the
resized comparator, the moved trim taps and the logic built from gate
cells. Each of those reviews had only the requirements and the plan. Rows
C1 to C12 come from the review of the first circuit, C13 and C14 from the
run of the blocks at the crossings, and C15 and C16 from the extraction of
the drawn comparator array. Rows R1 to R3 come from the review of a
proposed rest level for the flash inputs (each positive flash input reset
below VDD to the level that a zero input gives after its fold), which
worked cases on paper from the requirements and the plan alone. The
change was dropped. Rows D1 to D12 come from the review of the drawn
array, and rows T1 to T7 from the review of the rail buffers, the retimed
clock and the held strobes, which had only the requirements and the
changed plan. Row W1 comes from a reported wake case, and row E1 from
putting the extracted array back into the converter.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Calibration with the folds chosen by the sign decisions rectifies the
       minus VDD/64 state, so the lower fine comparator is trimmed onto the
       upper one's threshold and codes 8k+1 and 8k+6 go missing.
     - blocks every corner
     - In calibration the sequencer takes both folds and every DAC move from
       cal_thr and ignores the sign decisions.
     - trim search of every converter bench (prints each comparator's
       presented target), ramp rows
   * - 2
     - The fine outer states presented half an LSB, so the outer fine trips
       land at half their target and SNDR cannot exceed 33.9 dB.
     - blocks SNDR
     - The fine outer states move one unit (the u1 group) on one side, which
       is one LSB.
     - sndr and ramp rows
   * - 3
     - A calibration zero held at the neutral pattern leaves the top plates
       0.27 V above their conversion common mode, so outer trips move by
       0.8 LSB between calibration and conversion.
     - blocks every corner
     - The zero is sampled with 32 of 64 units per side at VDD, then the
       neutral pattern is taken as in conversion.
     - converter benches print the top-plate common mode at the coarse
       strobe in calibration (cm_cal_v) and conversion (cm_conv_v), ramp rows
   * - 4
     - A 5-step binary search leaves every trip up to one step below its
       target, with the same sign on all comparators, so a code near
       8m+4 can be narrower than the ramp pitch.
     - costs margin
     - Every presented threshold is raised by 1/8 LSB (the N side's c1 unit
       falls to the VDD/8 tap of the fine ladder); the logic takes a majority
       of three decisions a step.
     - ramp rows (print min_width_lsb); model rows once the model exists
   * - 5
     - With 0.88 um2 input devices the offsets of 64 comparators exceed the
       trim range in about 90% of mismatch runs.
     - blocks every corner
     - Input devices of 1.5 um2 or more, trim designed for plus or minus
       65 mV, trim rows taken with both reference gates on one tap.
     - trim rows at every corner and on 8 mismatch samples
   * - 6
     - With clk_s running in power-down the DAC switches every cycle and
       draws about 26 uA against 10 uA.
     - blocks power-down
     - The sequencer gates clk_s and the strobes under pd, opens every switch
       and parks the bottom plates at VSS.
     - pd_current with the bench clocks running, wake rows
   * - 7
     - Converter benches of 1100 devices take 34 to 68 CPU minutes, and
       twelve of them overrun CI.
     - blocks CI
     - adc_core is held to 1000 MOS devices, converter benches set minutes,
       circuit faults are planted on the trim bench, three corners only.
     - CPU seconds a conversion printed by every converter bench, CI wall
       time in the README
   * - 8
     - At ss, 1.08 V, 85 C a decision and a DAC move do not fit a 1.3 ns
       strobe spacing.
     - costs margin
     - Track shortened to 2.5 ns and strobes 1.6 ns apart. The crossings run at ss_hot gives a 0.97 ns decision and 272 ps of logic (pending).
     - ramp row at ss_cold, crossings page (ss_hot)
   * - 9
     - The flash inputs were never reset, so a calibration that presents one
       state for many cycles charges them towards the threshold and the
       stored trip lands about 0.9 LSB high, while the benches' fresh
       transients hide it.
     - blocks every corner
     - PMOS switches reset both flash inputs to VDD in every track phase, in
       conversion and calibration, so each cycle starts from the same state.
       The reference taps sit at the resulting common modes.
     - converter benches (back-to-back conversions); a replay of repeated
       calibration cycles is listed as pending
   * - 10
     - Trim direction, comparator order, cal_thr encoding and dec timing were
       undefined, so logic and transistors could disagree while every
       bench passes.
     - blocks every corner
     - All four are fixed in the port and state tables of the design notes
       (a higher code raises the trip point, dec is read at the rising clk_s
       that ends the conversion).
     - pending: a replay of the logic's sequence on transistor adc_core
   * - 11
     - pd high before or during the start-up search freezes dec and stores
       codes at 0 or 31 for good.
     - blocks wake-up in use
     - The search waits until pd has been low for 50 ns and restarts when pd
       rises before it ends.
     - pending: calbench with both sequences, once the logic exists
   * - 12
     - The wake bench sleeps under 100 ns, so a bootstrap that recovers only
       from a nearly charged state passes, yet fails after 30 us of sleep.
     - hides a failure
     - During power-down the wake bench forces the top plates, flash inputs,
       ladder taps and bootstrap capacitors to their long-sleep voltages and
       releases them before pd falls.
     - wake rows
   * - 13
     - The coarse sign was strobed 0.2 ns after clk_s falls, before the
       sampled signal reaches the top plates.
     - blocks every corner
     - Strobes at 3.3, 4.9, 6.5 and 8.1 ns, 1.6 ns apart.
     - sndr and ramp rows
   * - 14
     - The raise of 1/8 LSB is less than half of a 4.5 mV trim step at
       1.08 V. Through the crossed fine fold the residuals of f0 and the fine
       sign add, and codes 8m+3 (and their mirrors) can shrink to 0.50 LSB,
       below the 0.52 LSB ramp pitch.
     - costs margin
     - Open. Either a raise of about 5/32 LSB from a finer fine ladder, or a
       trim step that suits 1/8 LSB. The model must apply the raise exactly
       as the logic does.
     - ramp rows (min_width_lsb); model rows once the model exists
   * - 15
     - Decisions held until 10.5 ns leave their kickback on the floating
       top plates and flash inputs. In calibration the folds are straight and
       the signs are ignored, so c0, f0 and f2 see their own kick with the
       opposite polarity from conversion, and the fine sign sees a different
       sum of coarse kicks.
     - hides a failure
     - Open. A block bench of the charge a held decision leaves, budgeted
       under about 0.1 fC, or a calibration that presents mirrored inputs
       and runs the normal sign, fold and move sequence.
     - ramp and sndr rows; a kickback bench is listed as pending
   * - 16
     - In calibration the folds close with the hold phase, before the
       strobes, so the coarse sign decides with both flash inputs attached, at
       a common mode 50 mV above conversion, and c1 and the fine sign 22 mV
       above.
     - costs margin
     - In calibration each fold now closes on the decision that closes it in
       conversion (the coarse fold on the coarse sign, the fine fold on the
       fine sign), and only its direction is forced.
     - benches/seq_check.sp; converter benches print top_cm_cal_v and
       top_cm_conv_v
   * - 17
     - At the start of track the bottom plates join the bus while the top
       plates float, so a top plate can rise to about 1.5 to 1.8 V for a
       moment at 1.32 V, and about 1.58 V after power-down release.
     - costs margin (device stress)
     - Open. Close the resets before the bottom plates reach the bus, and
       keep the bottom plates at VSS until the first track after pd falls.
     - none yet
   * - 18
     - The trim code must settle through the tap selector between the clk_s
       edge that ends a step and the next strobe, which a bench with settled
       pins never exercises.
     - hides a failure
     - The bench-side search changes the trim pins at the clk_s edge in one
       transient, as the logic will. It reads each code at its second
       period, because the first strobe after a change is not settled
       (row 20).
     - trim search of every converter bench
   * - 19
     - The relation of the top plates to the bottom-plate levels was
       written from the sampled state, "c1" named both a DAC group and a
       comparator, and cal_thr codes 5 to 7 were undefined.
     - misleads a model or netlist
     - The design notes now count Δb from the neutral pattern, say which c1
       is meant, and mark codes 5 to 7 as unused.
     - none needed
   * - 20
     - The settling of a code step was argued from the 2 kOhm tap alone.
       At ss and 1.08 V the five selector devices pass the top taps with
       about 0.15 V of overdrive, so the whole path is about 4 kOhm into
       122 fF, and a step from 24 to 28 is still about a third unsettled
       at the coarse sign's next strobe.
     - blocks calibration at ss_cold
     - Open. The refresh switches are 3 um and the selector devices 6 um.
       The residue at the first strobe is printed by the trim-path deck at
       every corner and stays listed in signoff/pending.
     - trimpath bench (``make bench BENCH=trimpath``), goals in signoff/adc.toml
   * - 21
     - No converter bench converts right after a code step. The logic's
       majority of three takes its first vote 2.8 ns after the change, so
       an unsettled step biases one vote of three.
     - costs margin
     - The calibration logic drops the first decision after each code
       change. The bench-side search holds each trial code for two periods
       and reads the second.
     - calibration logic bench (not built yet)
   * - 22
     - tref carried the eight hold capacitors (0.78 pF) through closed
       refresh switches on the trim string, so every code step moved tref
       with a time constant of about 1.5 ns.
     - costs margin
     - tref moved to the reference string, away from the trim taps.
     - trimpath bench, which loads tref with the other seven hold
       capacitors
   * - 23
     - The refresh switch closes one inverter delay after the strobe falls,
       while a fallen output is still rising, so part of its kick reaches
       the tap.
     - costs margin (0.2 mV at the input)
     - The inverter's pull-up is 0.3 um, which delays the close. The trim-path
       deck shows what is left at the first strobe.
     - trimpath bench
   * - 24
     - The trim span does not leave room for the offsets of the mismatch
       rows. With -58 to +51 mV at ss_cold and -52 to +73 mV at ff_hot
       (ideal gate sources), plus or minus 40 mV holds at both corners only
       for offsets from -11 to +12 mV. At an offset sigma of 7.9 mV one
       comparator passes with probability 0.85 and eight samples of eight
       almost never. Moving tref cannot help, because the short sides are at
       opposite corners.
     - blocks the trim rows
     - Open. Each side must reach 40 mV plus four sigma at every corner, so
       the offset sigma must come to about 5 mV (larger pairs, at the cost
       of A_C and A_F), or the trim slope must move less with the corner.
     - trim_low_mismatch and trim_high_mismatch at every corner (pending)
   * - 25
     - Strobe interval at ss_cold: a 0.90 ns decision, 0.25 ns of logic and
       drivers and 0.5 ns of DAC settling need 1.65 ns against 1.6 ns, which
       leaves 0.087 LSB of settling error against 0.05.
     - risks the ramp at ss_cold
     - Open. Strobes 1.7 ns apart would close it and still end the code
       before the register edge. The sequencer measures 0.27 ns at ss_hot
       and ss_cold (crossings page).
     - ramp at ss_cold (pending), comparator_decision (pending)
   * - 26
     - The plan lets the transistor benches take one decision a trim step,
       but a code step is not settled by the first strobe.
     - risks the ramp and wake at ss_cold
     - Fixed in the bench: the search holds every step for two periods and
       reads the second, as the logic will.
     - converter benches' trim search (HOLD = 2)
   * - 27
     - Settling is stated for one code step, but the search moves 16, 8, 4,
       2 and 1 codes. If the slow residue scales with the step, an 8-code
       step leaves 2.4 codes at the second strobe at ss_cold.
     - risks the model row
     - Partly covered: the trim-path bench steps through a binary search
       from code 16, and its second-strobe figure is the worst over those
       steps (0.31 of a code at ss_cold).
     - trimpath_residual_second (pending at ss_cold)
   * - 28
     - The 1/8 LSB raise is 1.43 mV at the fine flash at 1.08 V, less than
       half of a 4.47 mV step, so the rms residual is 0.132 LSB against the
       0.12 LSB budget.
     - costs margin
     - Open. The model will calibrate with each code's measured step, and
       the budget is 0.135 LSB.
     - half_step_raise (pending), model row (pending)
   * - 29
     - The trim step is designed at 4.47 mV with ideal gate sources against a
       5 mV limit, so a 12% steeper slope on the extracted array breaks the
       row.
     - costs margin
     - Open, with row 24.
     - trim_step at every corner
   * - C1
     - A trim code step held on a 0.38 pF capacitor behind five pass devices was two thirds unsettled at the first strobe at tt, so the search stored codes up to 8 steps off.
     - blocks SNDR
     - Partly fixed: own trim string, strobe-timed refresh, selectors with 12 um upper levels and 6 um refresh switches. The coarse sign has only 2.8 ns of reset after a code change, which needs a path time constant of about 0.6 ns where the selector gives about 2 ns, so the first strobe stays 0.76 to 1.69 codes off and the bench search and the logic read the second.
     - trimpath rows trimpath_residual_first and trimpath_residual_second (pending)
   * - C2
     - Trim steps up to 7.1 mV and a span that moves with the corner.
     - blocks the trim rows
     - Taps moved to 0.12 to 0.465 VDD with their spacing following the steepest corner, tref moved, ladder ratios corrected for the rppd ends. The mismatch span is open (row 24).
     - trim rows at every corner and sample (trim_low pending)
   * - C3
     - Kickback left on floating nodes by the flash strobes depends on the decisions.
     - costs margin
     - Open. The bench shows a loss of up to 8% on cf at each coarse flash strobe, which moves the fine sign's trip point by about 1 LSB at the edges of a coarse segment.
     - benches/kickback.sp at every corner (no row yet)
   * - C4
     - Fold-switch gate oxide sees 2.33 V at ff_hot.
     - device stress
     - Fixed in foldsw. M4 takes its gate from a pass node as in bootsw (M9, M10, M11). The largest gate-source or gate-drain voltage of foldsw is 1.41 V at ff_hot in the front-end deck and 1.37 V in a four-period converter deck. Open: bootsw M8 at 1.66 V for about 33 ps per turn-on and the flash inputs at 1.62 V at the comparator reset (pending).
     - make check DECK=frontend at every corner (stress figures, no row yet)
   * - C5
     - adc_core over 1000 MOS devices and about 28 CPU seconds a conversion.
     - sets CI time
     - Open at 1285 devices: seq and enc are now gate cells under hand-written subcircuits, at 248 and 104 devices, and the tap selectors hold 496. Trapezoidal integration stays out (a code changed at ff_hot, 3.1 mV at one strobe at ss_cold). KLU is used since rshunt let it find the ss_cold operating point, with the strobe inputs of the sparse solver within 2 uV at every corner. The decks' reltol of 1e-3 places c0's trip point at ss_cold about 2 mV from where reltol 1e-4 places it (design note "Decision at a trip point"), an accuracy the converter rows accept for now. The trim search runs without digital code models, which halved its CPU time a period, and the trim bench's mismatch samples measure only the end codes that their rows judge (design note "CI past its 120 minutes"). In the CI run of 78302df: 15.4 to 18.3 CPU seconds a conversion at tt (against 15), 14.0 to 18.2 at the other corners, and about 52 minutes of CI wall time on eight cores (sign-off 3078 s); the run of 804103b gave the same figures in about 62 minutes (sign-off 3707 s).
     - every converter bench prints cpu_s_per_conversion; .ci/run prints the sign-off wall time
   * - C6
     - No estimated wire loads above the leaf cells.
     - hides a failure
     - Open.
     - none yet
   * - C7
     - Schematics written by scripts and joined only by labels.
     - misleads a reader
     - Partly fixed. The logic is 24 gate leaf cells drawn with wires under hand-written seq and enc subcircuits, and their check decks are plain decks. bootsw and foldsw are drawn by hand with wires. cmp has no wires, and dac_driver, cdac, fine_ladder, tapsel5 and trim_ladder are still written by scripts/draw as device grids joined by labels.
     - make netlists; make check DECK=seq_check and DECK=enc_check
   * - C8
     - Wake fails at ss_cold (operating point) and ff_hot.
     - blocks the wake row
     - The bench forces sleep nodes through conductances that act only while pd is high, and rshunt on every node lets the powered operating point converge at ss_cold. In the CI run of 78302df tt and ff_hot pass; at ss_cold the converter gives code 40 for an input in code 32 before power-down and from the second conversion after release (the first gives 32), so the row is open there for the converter's ss_cold error, not for the wake.
     - wake rows (pending at ss_cold)
   * - C9
     - A decision near the trip point left a rail at mid-supply.
     - blocks SNDR
     - Output buffers fed from the other latch output, short latch devices. A 1 mV decision takes 0.62 ns at tt and 0.91 ns at ss_cold. A converter held within 11 uV of the trip point of c0 at tt, and within 10 uV at ss_cold, gave codes within 1 LSB of its neighbours and no DAC group at mid-rail.
     - benches/cmp_decision.sp (comparator_decision pending), make metastable at tt and ss_cold (design notes)
   * - C10
     - The planted trim fault does not run in CI.
     - hides a failure
     - Aimed at the trimpath bench and run in CI.
     - fault tapsel5_crossed_taps, caught by trimpath_gate_reversals
   * - C11
     - The measurement tests miss a truncated ramp, end codes and the Nyquist weight.
     - hides a failure
     - Expected ramp length passed in, Nyquist bin weighted once, tests added.
     - make test
   * - C12
     - The logic supply draws 182 uA asleep at ff_hot.
     - costs power
     - Fixed. The clocks were already gated at the first gate; the current came from the encoder's d3 select, whose two transmission gates both conducted while the decisions reset. vddd now draws 1.41 uA asleep at ff_hot.
     - pdcurrent bench prints iddd_ua
   * - C13
     - At ff transistors with wcs passives (1.32 V, 85 C) the fine sign's trim steps 5.25 mV between codes 17 and 18.
     - blocks the trim step at a crossing
     - Open. The larger cmim hold capacitors of the wcs corner steepen the trim slope (5.18 mV with cap_wcs alone, 4.81 mV with res_wcs alone).
     - crossings page (trim_step_cap_corner pending)
   * - C14
     - The power-down deck's operating point failed at ss, wcs, 1.32 V, 0 C, as the converter decks' did at ss_cold.
     - blocks the power-down and wake rows
     - Open. Supplies raised from zero let that deck run (0.99 uA on vdda, 5.63 uA on vddd) and the converter decks converge at ss_cold, but left the first conversions of every converter segment unsettled (SNDR 31.8 dB at tt), so the decks start from a powered operating point again. The converter decks carry rshunt of 1e12 ohm, which converged on a calibration deck at ss_cold.
     - crossings run of pdcurrent at ss_cold_high (adc_core_op_ss_high pending), converter rows at ss_cold
   * - C15
     - The drawn latch outputs carry about 23 fF of extracted wiring, which acts like 30 fF, against the 1 fF the schematic estimates, and the extracted array covers only 28.0, 28.0 and 18.9 mV at tt, ss_cold and ff_hot.
     - blocks the extracted trim rows
     - Open. Six layout attempts cut the wiring from 30 to 23 fF with little gain in span. Schematic what-ifs reach 40 mV at every corner only with 19.2 um trim loads, tref near 0.41 VDD and taps of 0.20 to 0.54 VDD, so the trim path is to be resized against the extracted load.
     - trimspan_coverage in signoff/cmp_array.toml (pending)
   * - C16
     - Asymmetric latch wiring in the first drawn column (op to xn 8.0 fF against on to xp 3.4 fF) moved every trip point by about +125 mV.
     - blocks the trim rows
     - Fixed with mirror-image devices, tracks and spines. About +6 mV at tt and +15 mV at ff_hot of wiring offset is left.
     - trimspan_coverage in signoff/cmp_array.toml
   * - R1
     - The coarse rest charge (55 fF at about -A_C VDD/4) shares with the top plates when the coarse fold closes, about -1.66 LSB input-referred. The coarse flash sees the same shift for either fold direction, but the fine fold flips it, so a fine comparator trimmed in one fold direction is 3.3 LSB (42 mV at 1.2 V) off in the other. With the straight fold calibrated, every negative residue gives f = 3, 24 codes are lost, and SNDR falls to about 24.5 dB.
     - blocks SNDR and the ramp
     - Change dropped. No rest level may put charge ahead of the fine fold.
     - paper case only (the change was not built)
   * - R2
     - A latch's delay falls only with the logarithm of its input. From the plan's 0.8 ns at 1 mV, an input at +8.5 LSB gives the coarse sign 17 times the input of the failing case at +0.5 LSB and saves at most 0.32 ns against an overrun of 0.4 to 0.7 ns. The fold is still late, the rest level gives m = 0 where m = 1 is right, and code 40 reads 39. The fine sign fails the same way near +2.5 LSB (code 34 reads 35).
     - blocks the ramp at ss_cold
     - Change dropped. The fix is timing: a sign-to-fold path that lands before the next strobe at ss_cold, or a wider strobe interval.
     - wake and ramp at ss_cold (pending)
   * - R3
     - A fine rest level of -A_F VDD/32 leaves f0, trimmed to -1.19 LSB A_F, 9.3 mV of margin at 1.08 V, while the fine flash inputs float on 55 fF during a late fold and f1 and f2 kick them back first.
     - costs margin
     - Change dropped with R1 and R2. A rest of -A_F VDD/16 would have left 32 mV.
     - paper case only
   * - D1
     - Each decision rail drives 30 to 55 um of logic gate from the comparator's minimum output stage, which adds 0.3 to 0.5 ns to every decision at ss_cold, and seq_check fed its decisions from ideal sources.
     - blocks the ramp and wake rows at ss_cold
     - A skewed two-inverter buffer (railbuf) on each rail, outside the comparator and on the logic supply, so the latch outputs keep their load. With the heaviest rail's gates as the load, a 1 mV decision takes 1.32 ns at ss_cold, 0.86 ns at tt and 0.69 ns at ff_hot from the bench edge, of which the buffer takes 0.19, 0.12 and 0.09 ns, against an aim of 0.1 ns at ss_cold after three recorded sizings. seq_check still takes ideal decisions.
     - make check DECK=cmp_decision at each corner (rail_buffer_delay and seq_check_comparators pending), ramp and wake rows at ss_cold
   * - D2
     - Decision, sequencer and settling overrun every 1.6 ns strobe interval at ss_cold, by up to 0.25 ns at half an LSB.
     - blocks the ramp and wake rows at ss_cold
     - Track 2.0 ns and strobes at 2.7, 4.6, 6.7 and 8.7 ns. At ss_cold, for half an LSB at the deciding comparator, the converter leaves 0.28 ns before the coarse sign, 0.28 ns in the coarse sign interval, 0.59 ns in the coarse flash interval and 0.60 ns in the fine sign interval between the settled input and the gated strobe. Track settling at 49 MHz full scale is 0.04 LSB at tt and 0.59 LSB at ss_cold, where a 2.5 ns track gives 0.70 LSB, so the bootstrapped switch's bandwidth and not the track time sets it.
     - make budget CORNER=ss_cold (table in the design), make check DECK=frontend (track_settling_ss_cold pending), ramp and wake rows
   * - D3
     - A late sign decision leaves the next flash reading its reset level, an error of eight codes.
     - blocks the ramp and wake rows
     - Each later strobe is held inside the IP until the comparators before it have decided, plus a delay for the sequencer and the settling after them (reasons in the design). A ramp sample close to a sign comparator's trip point is too likely for an error-rate argument. In the CI run of f2e56d2 the ramp reads every code with no reversal and the wake bench no wrong code at tt, ss_cold and ff_hot. At ss_cold, an input held within 6 uV of the trip point of cs and of fs gave codes within 1 LSB of their neighbours, resolved rails and no DAC group at mid-rail.
     - ramp and wake rows at every corner (met), make metastable CORNER=ss_cold COMPARATOR=cs and fs (design notes)
   * - D4
     - The integration nodes xn and xp, reset by 0.2 um / 0.3 um PMOS devices, carry about 20 fF of extracted wiring and sit up to 37 mV below VDD at the next strobe, so the comparator starts partly decided towards its last decision.
     - blocks the ramp at ss_cold
     - MSXN and MSXP are 0.5 um / 0.13 um in the schematic and the drawn array. With 20 fF estimated on each node, the trip-point shift between after-high and after-low decisions falls from 1.9, 6.5 and 0.3 mV at tt, ss_cold and ff_hot to below the 0.1 mV grid step at each. A 1 mV decision 1 mV above the trip point costs 8 to 11 ps more at ss_cold. The deck has not yet run on the extracted array.
     - make check DECK=cmp_memory at each corner (schematic), signoff/cmp_array.toml (DRC, LVS)
   * - D5
     - The drawn latch carries four times its own wiring, and the extracted trim covers only 28.0, 28.0 and 18.9 mV.
     - blocks the extracted trim rows
     - Open, for the redraw of the array.
     - trimspan_coverage (pending)
   * - D6
     - The drawn latch pair is mirrored rather than interleaved, and the strobe couples unequally into the two trim gates.
     - costs offset and trim margin
     - Open, for the redraw of the array.
     - trim mismatch rows, cmp_array_layout (pending)
   * - D7
     - The trim curve of the extracted comparators is not measured.
     - hides a failure
     - Open, for the redraw of the array.
     - cmp_array_layout (pending)
   * - D8
     - The wake bench's steady code was one conversion that raced the power-down edge, and only four conversions after release were checked.
     - hides a failure
     - The steady code comes from three conversions registered before pd rises, which must agree, its distance from code 32 is printed, and every conversion from 52 to 152 ns after release is checked (wake_figures in adc/measure.py, with tests).
     - wake rows at every corner, make test
   * - D9
     - The records are eight runs of sixteen conversions, so a start-up error that decays over several conversions is not measured.
     - hides a failure
     - Fixed at tt. In development runs the first conversion after the operating point read one code low (at tt a ramp segment's first conversion at 32.26 LSB read 31 where the slow ramp puts the edge of code 32 at 32.13 LSB, and at ff_hot the wake bench's first conversion read 31 for an input in code 32), so every segment now converts three warm-up periods before its record. One continuous record of 128 conversions at tt gives the same 128 codes as the eight segments of the CI run. The other corners have not been compared.
     - make continuous CORNER=tt (design notes), sndr and ramp rows
   * - D10
     - The measurement tests missed eight planted errors, and the wake count and the power figure had no test.
     - hides a failure
     - Tests for exact record lengths, reversals at both ends, falling trim steps, both trim ends over every code, the narrowest inner code and two-dimensional records, each checked against its planted error in a copy. The power figure and the wake count moved into adc/measure.py with their own tests.
     - make test
   * - D11
     - The coarse sign's trimmed trip point sits 0.15 to 0.30 LSB above zero at tt, so code 32 is narrower than the ramp pitch.
     - costs margin, failed the ramp at tt and ff_hot
     - Measured, not corrected. make linearity gives every code edge after calibration: against the line through the end edges the coarse sign sits 0.13 LSB high at tt and 0.39 LSB at ss_cold, where code 32 is 0.39 LSB wide. At ss_cold about 0.1 LSB of it comes from vcal, which the falling c1 unit still disturbs at the coarse sign's gated strobe. The search prints each trip target at the comparator's own gated strobe.
     - make linearity at tt and ss_cold (design notes), threshold_errors (pending)
   * - D12
     - The CI wall time, the 15 s a conversion and the statement on feedback amplifiers and self-biased blocks were missing.
     - hides a failure
     - Each unmet aim is in signoff/pending with its figure (the CI run of f2e56d2 took 38 minutes against 30), the 15 s a conversion at tt is met at 13.7 to 13.8 s, and the design states why no block needs a stability or start-up row.
     - .ci/run prints signoff/pending
   * - T1
     - With the fine flash strobe 1.3 ns before the rising clk_s, a half-LSB fine decision at ss_cold arrives about when the code is registered, and a rail rising while the code latches are open tears the code through encoder paths of different depth.
     - blocks the ramp row at ss_cold
     - The encoder registers the eight raw decisions and encodes after the register, from each decision and its inverse only. The register closes 0.6 ns after clk_s rises at ss_cold, 1.5 ns after a half-LSB fine flash decision, and the rails hold 0.67 to 1.0 ns longer.
     - make budget (register slack), make check DECK=enc_check at each corner, ramp rows
   * - T2
     - Reading the decisions 20 ps before the rising clk_s misses a fine flash decision held back by chained near-trip decisions in the calibration zero state.
     - costs margin
     - The calibration samples dec and moves its pins on the falling edge of clk_ff, 0.5 ns into the next period, while every rail still holds. The bench's search does the same.
     - tests/test_bench_search.py, trim search of every converter bench
   * - T3
     - With a 1.25 ns decision the coarse sign interval leaves only 0.01 to 0.04 ns at ss_cold, and the ready delay only just covers the settling.
     - costs margin
     - Measured in the converter at ss_cold, a half-LSB coarse sign decision takes 1.13 ns and leaves 0.28 ns. The ready delay cell was lengthened to 0.5 um channels.
     - make budget CORNER=ss_cold
   * - T4
     - An undecided or unstrobed comparator, both rails low, was read as high in some encoder paths and as low in others.
     - blocks the ramp row at ss_cold
     - The encoder reads dp alone, so an undecided comparator reads as below. The sequencer's moves before a held strobe do not matter, because that strobe waits for the decision.
     - make check DECK=enc_check, ramp rows
   * - T5
     - Rail buffers on the analog supply add leakage to the power-down row and draw decision current from the DAC reference.
     - costs margin
     - The buffers sit on vddd.
     - pd_current
   * - T6
     - The added devices were understated.
     - costs CPU time
     - adc_core holds 1439 MOS devices. The converter benches printed 13.7 to 13.8 s a conversion at tt and 12.1 to 14.2 s elsewhere in the CI run of f2e56d2, which took 38 minutes.
     - cpu_s_per_conversion of every converter bench
   * - T7
     - Decisions that stay high into the next track could move the bottom plates during sampling.
     - costs margin
     - The sequencer gates every move with ck while clk_s is high, and the buffered rails reset 0.55 to 1.08 ns after the strobes fall, before the 2.0 ns track ends.
     - make check DECK=cmp_decision (rail_reset_ns), ramp rows
   * - W1
     - After a long sleep, load gates charging from VSS sat 1.2 tap steps off 50 ns after release at ss_cold.
     - blocks the wake row
     - Three parallel copies of the trim string, with tref taken from it.
     - wake_gate_error, wake_held rows
   * - E1
     - Put back extracted, the array makes the converter miss codes at tt, ss_cold and ff_hot and fail SNDR at tt.
     - blocks the ramp and SNDR rows
     - Open, with C15 and D5.
     - cmp_array_layout (pending)
