# hut-subranging-adc

A 6-bit 100 MS/s subranging ADC, hard IP on IHP SG13G2 (sg13_lv devices, cap_cmim units, rppd resistors). It converts 1.2 Vpp differential at 1.2 V, with full scale tracking the supply, sleeps between bursts and gives valid codes 50 ns after waking. Eight identical dynamic-latch comparators carry their thresholds inside them, and a start-up calibration sets each one through the capacitive DAC, which presents every threshold with the same charge-sharing gain loss as the signal ("A 7-bit 300-MS/s Subranging ADC with Embedded Threshold & Gain-Loss Calibration", sections II and III).

```
             +---------+   bus_p/n   +-----------------+  top_p/n   cs
 inp, inn -->| bootsw  |------------>| dac: cdac x 2,  |-----+----> (sign)
             | (x 2)   |             | 22 dac_driver   |     |
             +---------+             +-----------------+   foldsw x 4 (coarse fold)
                  ^                      ^      ^   vcal     |
                  |                      |      |  fine_ladder
                  |                      |      |            +--> cf_p/n --> c0 c1 c2 fs
             +---------------------------+--+   |            |
 clk_s, -->  | seq: phases, fold and move    |--+          foldsw x 4 (fine fold)
 strobes,    | control, calibration states   |               |
 pd, cal,    +-------------------------------+               +--> ff_p/n --> f0 f1 f2
 cal_thr          ^ dec[4:0]                       trim_ladder --> refs, 32 taps
                  |                                tapsel5 x 8 --> trim gates
 dec[7:0] <-------+---- cmp_array (8 cmp) -------> enc --> d[5:0]
```

The design, its nets, clocks, DAC groups and calibration states are in [doc/design.rst](doc/design.rst). The design review's table is in [doc/design_review.rst](doc/design_review.rst), and each design failure met so far is in [doc/design_notes.rst](doc/design_notes.rst).

## Results

All figures are from the schematic (no layout is drawn yet). They come from the sign-off run of `.ci/run` on a clean clone of commit fc4bd37 (the CI run), whose circuits, benches and measurement code are the ones committed here. Only the project's own trim-path rows, the pending list and the documents changed after it.

| figure | specification | result | corner | run |
| --- | --- | --- | --- | --- |
| SNDR, 128 coherent conversions of a 63/128 fs sine | 35 dB or more | 36.4 dB | tt | CI run |
| total power at 100 MS/s | 1.8 mW or less | 1.04 mW | tt | CI run |
| ramp of 128 conversions: missing codes, reversals | none, none | 0 and 0 | tt | CI run |
| | | 14 and 16, unmet | ss_cold | CI run |
| | | 1 and 0, unmet | ff_hot | CI run |
| wrong codes 50 ns or more after power-down release | none | 0 | tt, ff_hot | CI run |
| | | 4, unmet | ss_cold | CI run |
| trim range, worst comparator | -40 to +40 mV or wider | -36.4 to +52.0 mV, unmet | tt | CI run |
| | | -38.9 to +45.0 mV, unmet | ss_cold | CI run |
| | | -18.4 to +41.1 mV, unmet | ff_hot | CI run |
| | | -0.9 to +18.5 mV at the worst of 8 mismatch samples, unmet | tt | CI run |
| largest trim step | 5 mV or less | 3.96, 3.40, 3.67 mV; 4.49 mV on the samples | tt, ss_cold, ff_hot | CI run |
| power-down current of vdda | 10 uA or less | 1.24 uA (vddd draws 182 uA) | ff_hot | CI run |
| trim-path gate error after a code step, first strobe (own row, 0.12) | | 0.91, 1.74, 0.61 of a code, unmet | tt, ss_cold, ff_hot | CI run |
| trim-path gate error after a code step, second strobe (own row, 0.1) | | 0.09, 0.33, 0.04 of a code | tt, ss_cold, ff_hot | CI run |
| CPU time a conversion (1269 MOS devices) | | 17 to 19 s | every corner | CI run |

SNDR and the ramp are met at tt. At ss_cold a comparator needs more than 1 ns for a small input, so in calibration the fine fold closes after the fine flash strobe and the fine outer comparators are trimmed to the wrong threshold. The trim span is short at the low end and too narrow for the offsets of the mismatch samples. The design notes give the causes, and everything that is unmet or not built yet is listed in `signoff/pending` with its reason.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with numpy, and `signoff`, the project's sign-off tool, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, the converter's main bench (the trim search, then 128 coherent conversions of a 63/128 fs sine at the typical corner):

    make bench BENCH=sndr CORNER=tt

A bench runs at its corner without mismatch samples unless they are asked for (`make bench BENCH=trim CORNER=tt SAMPLES=8`).

and the tests, which CI runs first:

    python3 -m pip install numpy pytest && make test

`bash .ci/run` builds the netlists, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The CI run took 62 minutes of wall time on eight cores (sign-off 59 minutes), which misses the 30-minute aim of the specification. Each converter bench simulates 1269 MOS devices, first for a trim search of 50 calibration periods in one transient and then for its record in eight parallel segments, at 17 to 19 CPU seconds a period. Four of them (one sndr and three ramps) run beside three wake runs, eleven trim runs and the planted crossed-tap fault on the trim-path bench.

The project uses the IHP SG13G2 kit installed under `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`) and the `signoff` command installed on the machine's path.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | xschem leaf cells: cmp, tapsel5, trim_ladder, fine_ladder, bootsw, foldsw, dac_driver, cdac, and the gate cells of the logic (inverters, NAND, NOR, AOI, OAI, tristate inverter, transmission gate, tie cell) |
| spice | the levels above them: seq, enc, cmp_array, dac, adc_core |
| benches | converter benches (sndr, ramp, wake), the trim, trim-path and kickback benches, the power-down deck and the block check decks |
| adc | measurement code: SNDR, code density, trim figures |
| tests | pytest cases of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
