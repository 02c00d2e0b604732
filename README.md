# hut-subranging-adc

A 6-bit 100 MS/s subranging ADC, hard IP on IHP SG13G2 (sg13_lv devices, cap_cmim units, rppd resistors). It converts 1.2 Vpp differential at 1.2 V, with full scale tracking the supply, sleeps between bursts and gives valid codes 50 ns after waking from the deepest sleep. Eight identical dynamic-latch comparators carry their thresholds inside them, and a start-up calibration sets each one through the capacitive DAC, which presents every threshold with the same charge-sharing gain loss as the signal ("A 7-bit 300-MS/s Subranging ADC with Embedded Threshold & Gain-Loss Calibration", sections II and III).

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
 cal_thr          ^ dec[4:0]                       trim_ladder --> refs, 32 taps, tref
                  |                                tapsel5 x 8 --> trim gates
 dec[7:0] <-------+---- cmp_array (8 cmp) -------> enc --> d[5:0]
```

The design, its nets, clocks, DAC groups and calibration states are in [doc/design.rst](doc/design.rst). The design review's table is in [doc/design_review.rst](doc/design_review.rst), and each design failure met so far is in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The converter figures are from the schematic, in the sign-off run of `.ci/run` on a clean clone of commit 860c8a5 with an empty HOME (the CI run), whose circuit and benches are those committed now. The drawn array's figures are from the same run's `signoff run signoff/cmp_array.toml` (extracted).

| figure | specification | result | corner | run |
| --- | --- | --- | --- | --- |
| SNDR, 128 coherent conversions of a 63/128 fs sine | 35 dB or more | 36.13 dB | tt | CI run |
| total power at 100 MS/s | 1.8 mW or less | 1.526 mW (1.169 mW with a trim string of one copy, CI run of f2e56d2) | tt | CI run |
| ramp of 128 conversions: missing codes, reversals | none, none | 0 and 0 at each, narrowest code 0.52 LSB (one conversion) | tt, ss_cold, ff_hot | CI run |
| wrong codes from 50.1 to 150.1 ns after release from the deepest sleep | none | 0 at each, steady code 32 from three agreeing conversions of a run that never slept | tt, ss_cold, ff_hot | CI run |
| the same with the trim codes of one search at ss_cold held on the pins (own row) | none | 0 | ss_cold | CI run |
| change of each comparator's load-gate difference at its strobe 50.1 ns after release, in mean trim-tap steps (own rows, 0.1) | | 0.001, 0.017 and 0.000 (0.021 with the held codes; 1.245 with the trim string of one copy and tref on the reference string) | tt, ss_cold, ff_hot | CI run |
| trim range, worst comparator | -40 to +40 mV or wider | -48.2 to +52.1 mV, largest step 4.48 mV | tt | CI run |
| | | -43.2 to +40.3 mV, step 4.80 mV; -41.1 to +61.2 mV, step 4.90 mV | ss_cold, ff_hot | CI run |
| | | -31.9 to +40.3 mV at the worst of 8 mismatch samples (low side unmet on 2 samples, -31.9 and -37.9 mV; a sample measures codes 0 and 31) | tt | CI run |
| trim coverage of the extracted array, worst comparator | 40 mV or more | 25.9, 24.7 and 17.5 mV, unmet, short on the low side (28.0, 27.3 and 18.9 mV with tref on the reference string) | tt, ss_cold, ff_hot | CI run (extracted) |
| power-down current | 10 uA or less (vdda) | 1.30 uA from vdda, 2.21 uA from vddd | ff_hot | CI run |
| trim-path gate error after a code step, first and second strobe (own rows, 0.12 and 0.1) | | 0.50, 1.60, 0.24 and 0.037, 0.32, 0.010 of a code, unmet at the first strobe and at ss_cold | tt, ss_cold, ff_hot | CI run |
| CPU time a conversion (adc_core 1439 MOS devices) | 15 s or less at tt (project aim) | 25.8 to 26.2 s at tt (ramp, sndr), 20.7 to 27.4 s elsewhere, unmet, with the eight cores loaded about four times over (13.7 to 14.2 s in the CI run of f2e56d2; five periods of the converter with the ladder before and after this change took 152 and 151 s of CPU side by side during this run) | every corner | CI run |
| DNL and INL after calibration, 512-conversion ramp | (model rows) | DNL -0.48 to +0.29 LSB, INL 0.53 LSB; DNL -0.61 to +0.29 LSB, INL 0.45 LSB | tt; ss_cold | make linearity on 3e01bd8, one warm-up period a segment (design notes) |

The timing budget of every strobe interval at ss_cold, from `make budget`, leaves 0.28 to 0.61 ns between the settled input of each interval and the gated strobe for a half-LSB decision (design). The drawn comparator array (`layout/cmp_array.tcl`, 7432 um2) is clean in KLayout's DRC deck and in Magic's default DRC style (Magic's full style flags 16 MIM.e markers, listed in `signoff/pending`), matches its schematic in netgen, and its planted crossed-finger fault is caught by LVS. Its latch outputs carry about 23 fF of wiring, so the extracted trim covers less than the schematic, and the array is not yet put back into the converter. Put back extracted, it makes the converter fail the ramp (missing codes) at tt, ss_cold and ff_hot and SNDR at tt, and it raises the power. The crossings of supply, temperature and passives are recorded on the [crossings page](doc/crossings.rst) from the run of 88a1fc8, before the rail buffers, the retimed clock and the held strobes, with nine misses in four blocks. A converter held within 6 uV of the trip point of cs and of fs at ss_cold gave codes within 1 LSB of their neighbours and no DAC group at mid-rail (design notes). The design notes give the causes, and everything that is unmet or not built yet is listed in `signoff/pending` with its reason.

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
| `make check DECK=frontend CORNER=ff_hot` | one block check deck at one corner (front end, comparator decision and memory, logic, calibration zero, wake) |
| `make metastable CORNER=ss_cold COMPARATOR=cs` | a converter held at the trip point of one comparator (cs, c0 or fs) by bisection of its DC input, with the codes half an LSB either side and any DAC group left at mid-rail |
| `make budget CORNER=ss_cold` | the timing budget of every strobe interval on the converter after its own trim search: decision, sequencer delay, settling to a quarter LSB, slack, and the output register's setup and hold |
| `make continuous CORNER=tt` | the sndr bench's record of 128 conversions in one continuous segment, to compare with the eight segments of CI (codes in build/continuous/CORNER/codes.txt) |
| `make linearity CORNER=tt` | a slow ramp of 512 conversions after the converter's own trim search, with every code edge within 1/8 LSB, DNL, INL and each comparator's edge error (edges in build/linearity/CORNER/edges.txt) |
| `make crossings` | each block's shortest bench at the five crossings of supply, temperature and passives, two ngspice processes at a time, about 70 minutes; writes `doc/crossings.rst` and fails on any miss |

The CI run of 860c8a5 took 71 minutes of wall time on eight cores (sign-off 4248 s), over the project's 60-minute aim and the specification's 30-minute aim; the CI run of f2e56d2 took 38 minutes with converter runs of half the CPU time a conversion, while the circuit before and after the change took the same CPU time for the same deck in one side-by-side run. Each converter bench simulates 1439 MOS devices, first for a trim search of 50 calibration periods (in ngspice's pipe mode) and then for its record in eight parallel segments with three warm-up periods each. Four of them (one sndr and three ramps) run beside three wake runs, the held-code wake run at ss_cold, eleven trim runs, the trim-path bench and the planted crossed-tap fault on it, so the record segments load the eight cores about four times over. The trim bench's eight mismatch samples measure only the end codes, which their rows judge. The kickback bench has no row yet, so sign-off does not run it.

The project uses the IHP SG13G2 kit installed under `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`) and the `signoff` command installed on the machine's path.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | xschem leaf cells: cmp, railbuf (the buffer of a decision rail), delay (the ready delay of a held strobe), tapsel5, trim_ladder, tref_div (the divider that sets tref from the trim string), fine_ladder, bootsw, foldsw, dac_driver, cdac, and the gate cells of the logic (inverters, NAND, NOR, AOI, OAI, tristate inverter, transmission gate, tie cell) |
| spice | the levels above them: seq, enc, cmp_array, dac, adc_core |
| benches | converter benches (sndr, ramp, wake, and the slow linearity ramp outside CI), the trim, trim-path and kickback benches, the trim span bench of the extracted array, the power-down deck, the metastability and timing-budget scripts and the block check decks |
| adc | measurement code: SNDR, code density, code edges with DNL and INL, wake and power figures, trim figures, metastability checks |
| layout | the Magic Tcl script of the comparator array |
| scripts | corner headers for decks run outside signoff, the crossings runner, the layout picture, and scripts/draw, which still writes dac_driver, cdac, fine_ladder, tapsel5, trim_ladder and tref_div from device tables |
| tests | pytest cases of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
