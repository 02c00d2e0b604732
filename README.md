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

All figures are from the schematic (no layout is drawn yet) and come from the sign-off run of `.ci/run` on a clean clone of commit c95950a (the CI run), except where a row names another run. The circuit of that commit is the one committed here.

| figure | specification | result | corner | run |
| --- | --- | --- | --- | --- |
| SNDR, 128 coherent conversions of a 63/128 fs sine | 35 dB or more | 26.9 dB, unmet | tt | CI run |
| total power at 100 MS/s | 1.8 mW or less | 0.91 mW | tt | CI run |
| ramp of 128 conversions: missing codes, reversals | none, none | 9 and 4, unmet | tt | CI run |
| | | 30 and 3, unmet | ss_cold | CI run |
| | | 6 and 14, unmet | ff_hot | CI run |
| wrong codes 50 ns or more after power-down release | none | 0 | tt | CI run |
| | | 4, unmet | ff_hot | CI run |
| | | not measured (operating point fails) | ss_cold | CI run |
| trim range, worst comparator | -40 to +40 mV or wider | -81.7 to +63.2 mV | tt | CI run |
| largest trim step | 5 mV or less | 7.1 mV, unmet | tt | CI run |
| power-down current of vdda | 10 uA or less | 1.17 uA | ff_hot | `make bench BENCH=pdcurrent CORNER=ff_hot` on commit 9e67e38 |
| CPU time a conversion (1234 MOS devices) | | 26 to 28 s | tt, ss_cold | CI run |

The converter misses SNDR and the ramp because its trim search reads each step before the selected trim voltage has settled (see the design notes). Everything that is unmet or not built yet is listed in `signoff/pending` with its reason.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with numpy, and `signoff`, the project's sign-off tool, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, the converter's main bench (the trim search, then 128 coherent conversions of a 63/128 fs sine at the typical corner):

    make bench BENCH=sndr CORNER=tt

and the tests, which CI runs first:

    python3 -m pip install numpy pytest && make test

`bash .ci/run` builds the netlists, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

The CI run took about 100 minutes of wall time on eight cores, which misses the 30-minute aim of the specification. Each converter bench simulates 1234 MOS devices for about 170 periods at 26 to 28 CPU seconds a period, and four of them (one sndr and three ramps) run beside three wake runs and eleven trim runs. For the same reason the planted trim fault is not run in CI yet.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | xschem leaf cells: cmp, tapsel5, trim_ladder, fine_ladder, bootsw, foldsw, dac_driver, cdac, seq, enc |
| spice | the levels above them: cmp_array, dac, adc_core |
| benches | converter benches (sndr, ramp, wake), the trim bench, the power-down deck and the block check decks |
| adc | measurement code: SNDR, code density, trim figures |
| tests | pytest cases of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
