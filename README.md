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

The converter figures are from the schematic, in the sign-off run of `.ci/run` on a clean clone of commit 78302df (the CI run), whose circuit and benches are those committed now. The drawn array's figures are from the same run's `signoff run signoff/cmp_array.toml` (extracted).

| figure | specification | result | corner | run |
| --- | --- | --- | --- | --- |
| SNDR, 128 coherent conversions of a 63/128 fs sine | 35 dB or more | 35.98 dB | tt | CI run |
| total power at 100 MS/s | 1.8 mW or less | 1.105 mW | tt | CI run |
| ramp of 128 conversions: missing codes, reversals | none, none | 1 and 0, unmet (code 32 narrower than the ramp pitch) | tt | CI run |
| | | 13 and 5, unmet (the fine sign decides late) | ss_cold | CI run |
| | | 1 and 0, unmet (code 32, as at tt) | ff_hot | CI run |
| wrong codes 50 ns or more after power-down release | none | 0 | tt, ff_hot | CI run |
| | | 1, unmet (steady code 40 for an input in code 32) | ss_cold | CI run |
| trim range, worst comparator | -40 to +40 mV or wider | -48.7 to +52.9 mV, largest step 4.60 mV | tt | CI run |
| | | -44.2 to +40.9 mV, step 4.09 mV; -41.4 to +61.8 mV, step 4.98 mV | ss_cold, ff_hot | CI run |
| | | -32.1 to +41.3 mV at the worst of 8 mismatch samples (low side unmet on 2 samples; a sample measures codes 0 and 31) | tt | CI run |
| trim coverage of the extracted array, worst comparator | 40 mV or more | 28.0, 28.0 and 18.9 mV, unmet | tt, ss_cold, ff_hot | CI run (extracted) |
| power-down current | 10 uA or less (vdda) | 1.30 uA from vdda, 1.68 uA from vddd | ff_hot | CI run |
| trim-path gate error after a code step, first and second strobe (own rows, 0.12 and 0.1) | | 0.94, 1.65, 0.68 and 0.09, 0.30, 0.04 of a code, unmet | tt, ss_cold, ff_hot | CI run |
| CPU time a conversion (adc_core about 1285 MOS devices) | 15 s or less at tt (project aim) | 15.4 to 18.3 s at tt (wake, ramp, sndr), 14.0 to 18.2 s at the other corners, with the eight cores loaded about four times over | every corner | CI run |

The drawn comparator array (`layout/cmp_array.tcl`, 7432 um2) is clean in the KLayout and Magic DRC decks, matches its schematic in netgen, and its planted crossed-finger fault is caught by LVS. Its latch outputs carry about 23 fF of wiring, so the extracted trim covers less than the schematic, and the array is not yet put back into the converter. The crossings of supply, temperature and passives are recorded on the [crossings page](doc/crossings.rst) from the run of 88a1fc8, with nine misses in four blocks. A converter held at the trip point of c0 gave codes within 1 LSB of its neighbours at tt and at ss_cold (design notes). The design notes give the causes, and everything that is unmet or not built yet is listed in `signoff/pending` with its reason.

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
| `make linearity CORNER=tt` | a slow ramp of 512 conversions after the converter's own trim search, with every code edge within 1/8 LSB, DNL, INL and each comparator's edge error (edges in build/linearity/CORNER/edges.txt) |
| `make crossings` | each block's shortest bench at the five crossings of supply, temperature and passives, two ngspice processes at a time, about 70 minutes; writes `doc/crossings.rst` and fails on any miss |

The CI run of 78302df took about 52 minutes of wall time on eight cores (sign-off 3078 s, of which the converter's configuration 2868 s for its rows and 159 s for the planted crossed-tap fault), within the project's 60-minute aim and still over the specification's 30-minute aim. A second run, of 804103b (the same circuit and benches after a tidy-up of the converter bench's code), gave the same figures and took about 62 minutes (sign-off 3707 s), so the machine's own speed moves the wall time by about a fifth and the 60-minute aim is not held with margin. Each converter bench simulates about 1285 MOS devices, first for a trim search of 50 calibration periods (about 1100 CPU seconds, in ngspice's pipe mode) and then for its record in eight parallel segments. Four of them (one sndr and three ramps) run beside three wake runs, eleven trim runs, the trim-path bench and the planted crossed-tap fault on it, so the record segments load the eight cores about four times over. The trim bench's eight mismatch samples measure only the end codes, which their rows judge. The kickback bench has no row yet, so sign-off does not run it.

The project uses the IHP SG13G2 kit installed under `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`) and the `signoff` command installed on the machine's path.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | xschem leaf cells: cmp, railbuf (the buffer of a decision rail), delay (the ready delay of a held strobe), tapsel5, trim_ladder, fine_ladder, bootsw, foldsw, dac_driver, cdac, and the gate cells of the logic (inverters, NAND, NOR, AOI, OAI, tristate inverter, transmission gate, tie cell) |
| spice | the levels above them: seq, enc, cmp_array, dac, adc_core |
| benches | converter benches (sndr, ramp, wake, and the slow linearity ramp outside CI), the trim, trim-path and kickback benches, the trim span bench of the extracted array, the power-down deck, the metastability and timing-budget scripts and the block check decks |
| adc | measurement code: SNDR, code density, code edges with DNL and INL, wake and power figures, trim figures, metastability checks |
| layout | the Magic Tcl script of the comparator array |
| scripts | corner headers for decks run outside signoff, the crossings runner, the layout picture, and scripts/draw, which still writes dac_driver, cdac, fine_ladder, tapsel5 and trim_ladder from device tables |
| tests | pytest cases of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
