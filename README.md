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

All figures are from the schematic (no layout is drawn yet). They come from the sign-off run of `.ci/run` on a clean clone of commit f2186e9 (the CI run), whose circuits, benches and measurement code are the ones committed here. Only the documents and the pending list changed after it.

| figure | specification | result | corner | run |
| --- | --- | --- | --- | --- |
| SNDR, 128 coherent conversions of a 63/128 fs sine | 35 dB or more | 36.4 dB | tt | CI run |
| total power at 100 MS/s | 1.8 mW or less | 1.11 mW | tt | CI run |
| ramp of 128 conversions: missing codes, reversals | none, none | 2 and 0 (codes 7 and 32), unmet | tt | CI run |
| | | no value: one record segment's operating point failed (timestep too small), unmet | ss_cold | CI run |
| | | 0 and 0 | ff_hot | CI run |
| wrong codes 50 ns or more after power-down release | none | 0 | tt, ff_hot | CI run |
| | | no value: the deck's operating point failed (timestep too small), unmet | ss_cold | CI run |
| trim range, worst comparator | -40 to +40 mV or wider | -48.6 to +52.8 mV | tt | CI run |
| | | -44.1 to +40.8 mV | ss_cold | CI run |
| | | -41.2 to +61.5 mV | ff_hot | CI run |
| | | -32.1 to +41.4 mV at the worst of 8 mismatch samples (low side unmet on 2 samples) | tt | CI run |
| largest trim step | 5 mV or less | 4.75, 4.21, 4.90 mV; 4.86 mV on the samples | tt, ss_cold, ff_hot | CI run |
| power-down current | 10 uA or less (vdda) | 1.25 uA from vdda, 1.68 uA from vddd | ff_hot | CI run |
| trim-path gate error after a code step, first strobe (own row, 0.12) | | 0.94, 1.65, 0.68 of a code, unmet | tt, ss_cold, ff_hot | CI run |
| trim-path gate error after a code step, second strobe (own row, 0.1) | | 0.09, 0.30 (unmet), 0.04 of a code | tt, ss_cold, ff_hot | CI run |
| CPU time a conversion (about 1260 MOS devices) | | 16.7 to 21.0 s | every corner | CI run |

SNDR is met at tt, and the trim range and steps are met at every corner without mismatch. The ramp at tt, which the previous CI run met, now misses codes 7 and 32: in calibration the coarse sign sees a presented zero of +7.2 mV instead of about +2 mV, and the narrower codes follow from that. At ss_cold the operating point of one ramp segment and of the wake deck failed with too small a timestep, so those rows gave no value. On the mismatch samples the high side is now covered and the low side misses on two of eight samples, the trim path does not settle by the first strobe after a code change, and the kickback of the coarse flash strobe moves the fine sign's trip point by about 1 LSB. The design notes give the causes, and everything that is unmet or not built yet is listed in `signoff/pending` with its reason.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic (which draws the comparator array), Python 3 with numpy, and `signoff`, the project's sign-off tool, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, the converter's main bench (the trim search, then 128 coherent conversions of a 63/128 fs sine at the typical corner):

    make bench BENCH=sndr CORNER=tt

A bench runs at its corner without mismatch samples unless they are asked for (`make bench BENCH=trim CORNER=tt SAMPLES=8`).

and the tests, which CI runs first:

    python3 -m pip install numpy pytest && make test

`bash .ci/run` builds the netlists and the drawn array, runs the tests and then `signoff run` on every configuration in `signoff/` (the converter in `signoff/adc.toml`, the drawn comparator array in `signoff/cmp_array.toml`), and prints `signoff/pending`.

Other targets, outside CI:

| target | what it does |
| --- | --- |
| `make layout` | draws the comparator array with `layout/cmp_array.tcl` in Magic (build/layout) and writes its LVS netlist |
| `make plot` | draws `doc/cmp_array.png` from the array's GDS |
| `make check DECK=frontend CORNER=ff_hot` | one block check deck at one corner (front end, comparator decision, logic, calibration zero, wake) |
| `make metastable CORNER=tt` | a converter held at the trip point of c0 by bisection of its DC input, with the codes half an LSB either side and any DAC group left at mid-rail |
| `make crossings` | each block's shortest bench at the five crossings of supply, temperature and passives, two ngspice processes at a time, about 70 minutes; writes `doc/crossings.rst` and fails on any miss |

The CI run took about 80 minutes of wall time on eight cores (sign-off 4669 s), which misses both the 30-minute aim of the specification and the project's 60-minute aim. Each converter bench simulates about 1260 MOS devices, first for a trim search of 50 calibration periods in one transient and then for its record in eight parallel segments, at 17 to 21 CPU seconds a period. Four of them (one sndr and three ramps) run beside three wake runs, eleven trim runs, the trim-path bench and the planted crossed-tap fault on it, so the record segments load the eight cores about four times over. The kickback bench has no row yet, so sign-off does not run it.

The project uses the IHP SG13G2 kit installed under `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`) and the `signoff` command installed on the machine's path.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | xschem leaf cells: cmp, tapsel5, trim_ladder, fine_ladder, bootsw, foldsw, dac_driver, cdac, and the gate cells of the logic (inverters, NAND, NOR, AOI, OAI, tristate inverter, transmission gate, tie cell) |
| spice | the levels above them: seq, enc, cmp_array, dac, adc_core |
| benches | converter benches (sndr, ramp, wake), the trim, trim-path and kickback benches, the trim span bench of the extracted array, the power-down deck, the metastability deck and the block check decks |
| adc | measurement code: SNDR, code density, trim figures, metastability checks |
| layout | the Magic Tcl script of the comparator array |
| scripts | corner headers for decks run outside signoff, the crossings runner, the layout picture, and scripts/draw, which still writes dac_driver, cdac, fine_ladder, tapsel5 and trim_ladder from device tables |
| tests | pytest cases of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
