Design notes
============

Each note is a failure met while designing, with its cause and its fix.
Figures name the run that showed them and whether they come from the
schematic, the extracted layout or the model.

Bootstrapped input switch stuck on after turn-off
-------------------------------------------------

The pull-up of the pass-gate node first ran from the boosted node and was
gated by the switch gate. At turn-off it held the pass device on for about
4 ns, a static path from vdd to vss, and the bootstrap drew 0.35 mW (tt,
schematic, benches/frontend.sp). A PMOS from vdd gated by ``en`` (M10 of
bootsw) now pulls the node up, and the bootstrap draws 0.035 mW.

Tracking delay of the top-plate reset
-------------------------------------

With a 4 um reset PMOS on each top plate, its resistance and the
top-plate capacitance delayed the sampled signal by 365 ps (tt, schematic,
benches/frontend.sp). The delay is common to every sample, but it eats the
track phase, so the reset switches were widened to 8 um (265 ps).

Folding switch too slow at the slow corner
------------------------------------------

With a 55 fF bootstrap capacitor the folding switch settled to only 1.3 LSB
in 0.5 ns at ss_cold (schematic, benches/frontend.sp). The capacitor went to
123 fF, the switch to 6 um, the bottom-lift device to 4 um, and the enable
inverter was sped up, which gave 0.007 LSB. A wider 8 um switch settled
worse (0.125 LSB), because its gate load slows the boost.

Transmission gates of the drivers at the slow corner
----------------------------------------------------

The transmission gate of each bottom-plate driver is nearly off at mid-rail
at ss and 1.08 V (78 kOhm um at ss_cold against 7 kOhm um at tt), so the
tracking delay depends on the signal. A 49 MHz full-scale input is sampled
with 0.69 LSB of error at ss_cold and 0.09 LSB at ss_hot (schematic,
benches/frontend.sp, after fitting out a common delay). Gates of 12 um are a
compromise between this, the clock load (0.58 pF on smp and on smpb) and
the DAC power. The ramp and wake rows use slow inputs and do not see it.
This stays open: a bootstrapped NMOS in the tracking path needs a new
driver cell.

Fine ladder recovery in calibration
-----------------------------------

When the N side's c1 unit falls to vcal, its unit and driver junctions
(about 40 fF) dump their charge into the 3.7 kOhm tap, and the presented
zero is 0.15 to 0.30 LSB instead of 0.125 LSB at the coarse-sign strobe
(schematic, benches/frontend_calzero.sp); it is right by 4.9 ns. Segments of
4.25 kOhm instead of 5 kOhm helped a little. A 500 fF decoupling capacitor
made it worse, because the recovery time constant grew. Only the sign
comparator's trim in state 0 sees this.

Sequencer too slow from decision to DAC group
---------------------------------------------

The first sequencer built the move code on separate nodes and hung the d
outputs behind the u outputs, four gate stages with outputs too narrow for
their 14 to 28 fF loads, and took 0.40 ns from a decision to a settled
group input at tt (schematic, benches/seq_check.sp). The move code now sits
inside the group gates, at most two stages (three for d8 on the coarse
flash and d2 on the fine sign), with wider output stages: 0.22 ns at ss,
1.08 V, 85 C.

Late sampling edge and calibration patterns
-------------------------------------------

smp and the calibration gates first hung behind a chain of minimum
inverters, so the delayed track edge came 0.43 ns after the top-plate
resets opened and the calibration patterns had not settled 0.7 ns after
track at ss_hot (schematic, benches/seq_check.sp). smp is now driven from
rstb in three stages, and the hold signals of both modes come from ck.

Power-down forced slowly
------------------------

A minimum inverter on pd drove about 40 um of gates and took about 1 ns to
force every output at ss_hot (schematic, benches/seq_check.sp). The
inverter was widened.

Fine fold wrong in calibration state 3
--------------------------------------

Widening the group gates loaded the calibration hold signal, and ffs was
still wrong at 3.2 ns in state 3 at ss_hot (schematic,
benches/seq_check.sp). The calibration branches were narrowed and their
driver widened.

Encoder latched reset decisions
-------------------------------

The output register is a pulsed latch. A long-channel pulse generator made a
0.37 ns write pulse, longer than the decisions hold after ck, and a single
inverter of 0.25 um length lost the pulse at ss_hot (schematic,
benches/enc_check.sp). Three minimum-length stages give 124 ps at tt and
196 ps at ss, with 58 ps of hold margin at ss in the check deck. The
narrow pulse then failed to write through two small series transmission
gates, which were widened to 1.0 and 1.5 um.

Sequencer over its device budget
--------------------------------

The sequencer holds 250 MOS devices against 130, because power-down forces
every u and d group low while the u group of one side must otherwise be the
complement of the d group of the other side, so every pair needs its own
gates. With it, adc_core holds 1269 MOS devices against the 1000 of the
CPU budget. Sharing one output for the c1 and r16 groups of both sides and
tying r17 inside the DAC would save about 8 devices. This stays open.

Trim code not settled at the strobe after a code change
-------------------------------------------------------

The first converter run converted a 63/128 fs sine at 30.4 dB at tt
(schematic, benches/converter.py sndr, run outside signoff). Near mid-scale
the coarse sign decided 0 for an input of +1.5 LSB, and the bench-side
search had stored code 24 against a presented target of 7.9 mV, where the
trim bench puts code 24 at about 34 mV. Each comparator held its trim gate
on a 0.38 pF hold capacitor, refreshed through a 1 um switch driven from
the integration node, behind five 1.5 um NMOS devices of the tap selector
and a tap of about 5.5 kOhm. A code step from 16 to 24 was two thirds
unsettled at the first strobe at tt. Three further faults slowed it:

- The refresh switch turned back on during the decision, when the falling
  output pushed its source below the gate, and pumped charge into the
  ladder at every decision.
- The trim taps shared one string with the decoupled reference taps and
  followed their slow recovery for several periods.
- tref sat on the trim string with the eight hold capacitors behind it
  (0.78 pF), so every code step moved it too.

The refresh switches are now 3 um and driven from an inverted strobe
inside the comparator. The trim taps have their own 8 kOhm string without
capacitors, tref moved to the reference string, and the selectors use 6 um
devices. The hold capacitors stay, because without them the gate follows
the output and the span falls to about 30 mV. They are now 180 fF, which
the faster latch of the next note needs for its span. In the trim-path
bench (schematic, CI run of commit fc4bd37) the largest step of a binary
search is 0.91 of a code short at the first strobe at tt, 1.74 at ss_cold
and 0.61 at ff_hot, and 0.09, 0.33 and 0.04 of a code short at the second.
At ss and 1.08 V the top taps sit near 0.42 V, where the selector has
little overdrive. The calibration logic therefore drops the first decision
after each code change, and the bench-side search holds each trial code
for two periods and reads the second.

Latch outputs read as two decisions
-----------------------------------

With the trim settled better, the ramp at tt (schematic,
benches/converter.py ramp, run outside signoff) had no missing codes but
four reversals, isolated codes 4 to 16 away from their neighbours, and the
sine gave 25.8 dB. In one of these conversions the coarse flash input sat
1 mV from the upper comparator's threshold. Both latch outputs fell
together to about 0.45 V and stayed there for about 0.5 ns before one of
them recovered. Both output inverters switched during that time, so the
sequencer saw both rails of the comparator high and moved the DAC twice.
The comparator deck (schematic, ``make check DECK=cmp_decision`` on the
first comparator at tt) shows the losing rail rising to 1.20 V at a 1 mV
input and to 1.15 V at 30 mV.

Each output inverter now takes its supply from the other latch output, so
a rail rises only when its own output is low and the other is high. With
honest rails a decision at 1 mV took 1.16 ns at tt, too long for the 1.6 ns
strobe spacing, because the long NMOS latch (8 um by 0.6 um) loaded the
outputs with about 40 fF of gate. The latch devices are now short (NMOS
3 um by 0.2 um, PMOS 4 um by 0.2 um), and the hold capacitors went from
97 fF to 180 fF to keep the trim span. The comparator deck (schematic,
``make check DECK=cmp_decision``) now gives a losing rail below 10 mV at
every corner and the winning rail at half the supply after these times:

======== ======= =======
corner   30 mV   1 mV
======== ======= =======
tt       0.48 ns 0.69 ns
ss_cold  0.66 ns 1.06 ns
ff_hot   0.44 ns 0.63 ns
======== ======= =======

At ss_cold a decision at 1 mV is still longer than the 0.8 ns that the
strobe spacing allows.

Wake bench at the corners
-------------------------

In the CI run of commit c95950a (schematic) the wake bench gave the
steady-state code after release at tt, but at ff_hot 4 of the 4 checked
codes differed from the code before power-down, and at ss_cold the
operating point of the wake deck failed ("timestep too small" at the first
time point) with the sleep-forcing switches in place. The ff_hot codes come
from the same unsettled trim search as the ramp errors and sit at an input
only half an LSB from a code edge. The ss_cold failure is in the bench. The
forcing elements are now conductances scaled by one control voltage, which
is zero at the operating point and rises only after pd rises, in place of
hysteresis switches. In the CI run of commit fc4bd37 (schematic) the wake
deck ran at every corner and gave the steady-state code after release at
tt and ff_hot. At ss_cold all four checked codes were wrong, from the
miscalibration at ss_cold of the next note.

Calibration and trim span at the corners
----------------------------------------

The CI run of commit fc4bd37 (schematic) met SNDR (36.4 dB) and the ramp
at tt, but the ramp at ss_cold missed 14 codes with 16 reversals, and the
ramp at ff_hot missed one code. At ss_cold the search printed a presented
target of 0.0 mV for the fine outer comparators f0 and f2, where tt shows
-11.1 and +14.2 mV. In calibration the fine fold closes on the fine sign's
decision, which takes more than 1 ns for a small input at ss_cold, so the
fine flash strobes before its inputs have joined the DAC and f0 and f2 are
trimmed to zero. The common mode of the top plates in conversion was
0.82 V at ss_cold against 0.91 V in calibration, which also moves every
trimmed trip point. Both stay open.

The trim bench of the same run gave steps of at most 4.49 mV everywhere,
but the low end of the span reached only -36.4 mV at tt, -38.9 mV at
ss_cold and -18.4 mV at ff_hot, and the mismatch samples reached -0.9 to
+18.5 mV at their worst. The short latch devices of the faster comparator
(0.6 um2 each) add offset that the span cannot cover, and the span shrinks
at ff_hot. This stays open.

Comparator offset from the latch pair
-------------------------------------

The trim samples of the CI run of commit fc4bd37 reached only -0.9 to
+18.5 mV, so some comparators sat more than 30 mV off. A design deck of
one comparator with ideal trim-gate sources, run over 20 fixed-seed
mismatch samples at tt (schematic, outside the benches), gave an offset
sigma of 17.9 mV. Mismatch on one device group at a time put 21 mV of it
on the NMOS latch pair (3 um / 0.2 um) and 8 mV on the signal and
reference pairs. Half of the tail current flows in the reference pair, so
the signal pair divides the latch offset only weakly, and the kit's
length mismatch of 2 nm is large on a 0.2 um device. The latch pair is now
10 um / 0.3 um, the pairs 6 um / 0.25 um in two fingers and the tail 6 um.
The same deck gives 7.9 mV, about 4 mV from the pairs and 6 mV from the
latch. Larger latch devices (16 um / 0.4 um) gave 7.2 mV at 1.09 ns for a
1 mV decision at ss_cold, against 0.90 ns now, so the offset stays above
the 6.5 mV of the plan.

Reference taps below the input common mode
------------------------------------------

An operating point of the ladder put rc at 0.7845 VDD at ss_cold against
the 0.7978 VDD it was drawn for. Each rppd segment has 35 ohm um at each
end, which the segment lengths ignored, and the 8 um power-down switch of
the reference string dropped a few mV more. The reference pair then sat
about 17 mV below the signal pair's common mode, which in a design deck at
ss_cold cut the trim span from plus or minus 55 mV to plus or minus 48 mV.
The segments are now sized with their ends and the switch is 24 um, and rc
sits at 0.793 VDD.

Kickback of the flash strobes
-----------------------------

The kickback bench (``benches/kickback.sp``, schematic, through signoff at
tt, ss_cold and ff_hot) steps the real fold switches and a 400 fF DAC per
side through 64 conversions and prints what each strobe leaves on the
next comparator's inputs 0.5 ns later. The coarse flash strobe moves cf
differentially by up to 18.6 mV at tt (22.7 mV at ff_hot), and the coarse
sign moves the top plates by up to 17.7 mV. Most of it is a loss in
proportion to each comparator's input (8% on cf at tt), not a fixed offset
of the decision pattern, and what is left after that loss is 0.06 to 0.15
LSB. The loss still shifts the fine sign's trip point by about plus or
minus 1 LSB at the edges of a coarse segment, because calibration finds
each trim at one input only. This is the largest error left in the
converter and stays open.

Solver settings
---------------

On four-period converter decks at every corner (schematic), trapezoidal
integration changed a code at ff_hot and moved the strobe inputs by up to
10 mV at ss_cold, where cf is still moving at the fine sign's strobe. KLU
gave identical results where it ran, but its operating point failed at
ss_cold with a singular matrix in the reference ladder, and it saved only
10 to 18% a period, because loading the devices takes 85 to 90% of the
time. The converter benches keep Gear integration with reltol 1e-4 and
the sparse solver, at 14 to 25 CPU seconds a period.

Later, with rshunt of 1e12 ohm on every node, KLU found the operating
point at ss_cold. Four-period decks (schematic, mid trim codes, Gear,
reltol 1e-3) gave the strobe inputs of the sparse solver within 2 uV with
KLU at tt, ss_cold and ff_hot, so the converter decks now use KLU. It
shortens only the matrix factoring, a tenth of the time.
Trapezoidal integration stays out: in the same decks it moved the input
of c0 at ss_cold by 3.1 mV at one strobe for 15% less time.

CI past its 120 minutes
-----------------------

The CI run of c50fe08 did not finish within 120 minutes. Three causes
were measured afterwards (schematic, one ngspice per deck, tt unless
named):

- The trim search deck cost 54 CPU seconds a period against 31 for a
  record deck. A record deck with the calibration pins held high took
  1224 time points for 3.2 periods; the same deck with one adc_bridge and
  one d_dff added, which drive nothing in the circuit, took 2420. The
  event handling of the digital code models doubled the time points, and
  removing the decision bridges from the search changed nothing. The
  search now runs in ngspice's pipe mode without digital models: it stops
  at each rising clk_s that ends a step, reads the decisions and clears
  trial bits through ``alter``, and the code and mode pins are sources
  with 50 ps edges at the times the flip-flops gave. A search of 51
  periods took 1121 CPU seconds at tt, 1039 at ss_cold and 1155 at
  ff_hot, against 2223 at tt and 2081 at ss_cold for the former search
  on the same circuit. The codes were the same at tt. At ss_cold c0 and
  c2 came out one code apart (19 and 13 against 18 and 14), with the
  trip target of c2 at 76.4 mV against 80.5 mV. That target is about
  120 mV at tt and ff_hot; why it falls so far at ss_cold is not known
  yet, and the two decks' time points move it.
- Each trim run measured all 32 codes of every comparator, about 1700
  CPU seconds, also on the eight mismatch samples, whose rows judge only
  how far trim reaches. A sample run now measures codes 31 and 0 alone
  (141 CPU seconds for the lane of cs, c0 and f0 against 586).
- The trim bench had a limit of 45 minutes a run, while the eight record
  segments of each converter bench load the cores about four times
  over. It now has 120 minutes, as the converter benches do.

Each record segment also stops 2.5 ns into the period after its last
conversion instead of simulating one more whole period.

Encoder drawing current in power-down
-------------------------------------

The power-down bench at ff_hot gave 182 uA from vddd. The clocks were
already gated at their first gate inside the IP. The current came from the
encoder's d3 select, whose two transmission gates were driven by dp0 and
dn0. Both rails are low while the decisions reset, so both PMOS devices
conducted and shorted m0b to m0 in power-down and in part of every period.
The select now uses dp0 and its inverse, and the same bench gives 1.41 uA
from vddd (``signoff sim`` of pdcurrent at ff_hot, schematic).

Trim taps against the corners
-----------------------------

With tref at 0.3078 VDD the trim gate of the first circuit sat where the
PMOS load stays inverted through most of the output fall, so the low side
of the curve flattened and the span was lopsided. A design deck of one
comparator with ideal gate sources (schematic, outside the benches) gave
the trip point against the gate voltage at the three corners, and the
taps were placed where the curve is steep, with their spacing following
the steepest corner at each code. The trim bench then gave these figures
(schematic, worst comparator, no mismatch):

========================= ================= ================= =================
taps and tref             tt                ss_cold           ff_hot
========================= ================= ================= =================
0.12 to 0.44, 0.3235      not run           -43.3 to +35.3,   -40.3 to +52.6,
                                            step 4.92         step 4.30
0.12 to 0.465, 0.3317     -50.4 to +54.4,   -45.7 to +42.1,   -43.3 to +63.9,
                          step 5.28         step 4.88         step 5.46
0.12 to 0.458, 0.3264     -48.6 to +52.9,   -44.1 to +40.9,   -41.2 to +61.7,
                          step 4.50         step 4.21         step 5.06
========================= ================= ================= =================

The first row comes from ``signoff sim`` of the trim bench, the other two
from the same bench run with a header like the one signoff writes. The
second set stretched the upper taps for the high side at ss_cold and
overshot at ff_hot, and the third set spaces the upper taps by the fine
sign's measured steps at ff_hot. Its one step of 5.06 mV (fine sign, codes
19 to 20, ff_hot) was then closed by moving t20 to t31 down by 0.0003 VDD,
which the CI run checks.

The bench gives about three quarters of the span that the design deck
gives for the same gate voltages, and the fine comparators are about 15%
more sensitive than the coarse sign, whose inputs sit at a lower common
mode. The slope at the top of the range is about 1.6 times steeper at
ff_hot than at ss_cold, so 31 steps of at most 5 mV at ff_hot leave the
coarse sign about 41 mV of high side at ss_cold. The span therefore meets
plus or minus 40 mV at every corner with a few mV to spare at best, and
cannot also cover the offsets of the mismatch samples (review row 24).
A span that tracks process, or an offset sigma near 5 mV, is needed.

Trim code step at the first strobe
----------------------------------

The trim-path bench reads the held gate at the first and second strobes
after each step of a binary search (schematic, ``signoff sim`` of
trimpath). Three attempts, in codes at the first strobe:

========================================== ======= ======= =======
trim path                                  tt      ss_cold ff_hot
========================================== ======= ======= =======
6 um selector, 3 um refresh, taps to 0.38  0.91    1.74    0.61
same, taps to 0.44 VDD                     not run 2.18    not run
12 um upper levels, 6 um refresh, 0.46 VDD 0.94    1.65    0.68
========================================== ======= ======= =======

The first row is the CI run of commit fc4bd37. At the second strobe the
last design gives 0.087, 0.30 and 0.042 of a code. A probe of the
ss_cold run showed the selector output moving from 434 mV to 400 mV
towards 365 mV in the 2.3 ns that the refresh switch is closed, a time
constant of about 2 ns. The coarse sign has only 2.8 ns of reset after a
code change, and a 16-code step must shrink to 0.12 of a code, which
needs a time constant of about 0.57 ns. With NMOS pass devices at 0.5 V
and 180 fF behind them that is out of reach, so the calibration logic and
the bench search read the second strobe after a change and the first-strobe
row stays open.

Ramp at tt lost two codes
-------------------------

The CI run of commit f2186e9 (schematic) met SNDR at tt (36.4 dB) but its
ramp at tt missed codes 7 and 32, which the CI run of fc4bd37 had met. Its
search printed a presented target of +7.2 mV for the coarse sign in the
zero state, where the 1/8 LSB raise accounts for about 2 mV.

A probe of the first calibration periods at tt (schematic) found the extra
5 mV. When the zero is released, the N side's c1 unit falls from VDD into
vcal, and the gate edge of its driver kicks vcal as well. With 4.25 kohm
segments vcal rose from 0.148 V to 0.40 V and was still at 0.375 V at the
coarse sign's strobe, with the c1 bottom plate at 0.52 V. The fine ladder
now has 550 ohm segments (260 uA at tt, in calibration only) and an 8 um
head switch. The same probe then gives +2.07 mV at tt with the plate
settled on vcal before the strobe. At ss_cold the presented zero falls from
+13.5 mV to +2.0 mV at the decision.

A ramp at tt after the change (``signoff sim`` of the ramp bench,
schematic) still misses codes 7 and 32, with no reversal. Its code counts
show every code beside a coarse boundary narrowed (codes 15, 24, 39, 48
and 56 are hit once, 7 and 32 never, where the others are hit about
twice), which points at a gain error between the coarse and fine sections
rather than at one trim. The ramp at tt was met before the comparator was
resized, which points at what its larger input pairs add at the coarse
flash strobe (the loss on cf of the kickback note). A loss that scales
every charge on cf alike moves no threshold, so the part of it that
depends on the decisions or on the common mode is the candidate. No run
has shown the mechanism yet, and the row stays open with the kickback
repair.

The operating point of one ramp segment and of the wake deck at ss_cold
failed in the same CI run with too small a timestep. The search deck at
ss_cold with the new ladder failed the same way, with every node voltage
not a number after gmin stepping, source stepping and the transient
operating point. Four variants of that deck converged (rshunt of 1e12 ohm,
gmin of 1e-10 S, uic, and supplies that rise from zero) and gave the same
top-plate voltages within 0.02 mV at the first coarse strobe.

Supplies raised from zero
-------------------------

The CI run of commit 5231535 raised both supplies of every converter deck
from zero over the first nanosecond, so that the operating point was that
of an unpowered circuit. Every operating point converged, and wake met at
every corner, but SNDR at tt fell to 31.8 dB. The first conversions of
each record segment were off by up to 1.4 LSB and the error decayed over
about four conversions, because tref, the reference taps and the hold
capacitors of the trim gates charge from zero through kilohms and the
segments have one warm-up period. The converter decks now start from a
powered operating point again, with rshunt of 1e12 ohm on every node,
which converged on a two-period calibration deck at tt and at ss_cold. The
power-down deck is back to its powered operating point too, so its
failure at ss with 1.32 V and 0 C is open again.

Trim bench read window at ss_cold
---------------------------------

A run of the trim bench at ss_cold stopped with "stopped at 4131.200 ns,
outside the read window of cycle 344". The bench stops the transient at
the first time point after the read time and needs it within the 0.1 ns
before the inputs change, but with nothing switching there a long step
at ss_cold jumped past the window. A pulse source with an edge at the read
time now puts a time point there in every cycle, and the runs of the trim
bench after the change, including the CI run of commit f2186e9, read
every cycle.

Folding-switch gate oxide at ff_hot
-----------------------------------

The first folding switch drove the gate of its bootstrap PMOS M4 from enb,
while the source and well of M4 sat on the boosted capacitor node. With a
fold closed, the oxide of M4 saw VDD plus the top-plate voltage. The stress
section of the front-end deck gives 2.33 V gate-source on M4 at ff_hot
(schematic, the deck run on the netlist and device table of the first
switch), against 1.45 V.

M4 now takes its gate from a pass node, as in bootsw. M9 pulls the node to
the capacitor bottom when en rises, M10 keeps it there once the bottom
rises above VDD minus a threshold, and M11 returns it to vdd when en falls.
With the new switch, ``make check DECK=frontend CORNER=ff_hot`` gives 1.41 V
as the largest gate-source or gate-drain voltage of any foldsw device, which is M1 held off while the flash input overshoots
at the fold edge.

The pass node delays the boost slightly, because M4 now sees VDD on its
gate instead of VDD plus the input. In a design deck of one switch at
ss_cold (schematic, outside the benches, switch input held at 0.9 V) the
gate reaches 90% of its boost 174 ps after en (165 ps before) and falls
through the input level 95 ps after en falls (118 ps before). The
on-resistance is 255 to 306 ohm for inputs from 0.7 to 1.0 V (255 to 320 ohm
before). The gate settles 0.84 VDD above the input (0.83 VDD before),
because M4's own gate now rides on the pass node and no longer loads the
capacitor, so C1 keeps its 123 fF. A wider M4 made the boost slower,
because its drain loads the gate.
In the front-end deck a fold settles to 0.0026, 0.0078 and 0.0027 LSB
0.5 ns after its edge at tt, ss_cold and ff_hot (0.0023, 0.0069 and 0.0025
LSB before). The three new devices of each switch add 24 MOS devices to
adc_core, which now holds 1285.

The same section shows that bootsw M8 sees 1.66 V gate-source at ff_hot
(1.56 V at tt) for about 33 ps after each rising edge of en. The capacitor
bottom floats for that moment between M5 turning off and M2 turning on,
and follows the charge that the boosted gate draws down to -0.35 V. This
is an edge spike, but it also forward-biases the junctions on the bottom
node. In a deck of one bootsw at ff_hot (schematic, outside the benches) a
3 um M5 with a slower fall of enb raised the bottom only to -0.22 V and
slowed the boost by 36 ps, and a narrower M8 changed nothing, so it stays
open.

Flash inputs above VDD in the converter
---------------------------------------

A four-period converter deck with a sine input and every trim code at 16
(schematic, outside the benches, built with the deck writer of the
converter benches) shows the overshoot that the front-end deck cannot,
because that deck has no comparators and no sequencer:

============================== ======= =========================
node                           tt      ff_hot
============================== ======= =========================
top plates, at the hold edge   184 mV  167 mV (1.49 V)
cf, at the comparator reset    239 mV  302 mV (1.62 V)
ff, at the comparator reset    264 mV  305 mV (1.62 V)
============================== ======= =========================

The first circuit gives the same figures at ff_hot within 7 mV, so the
folding switch does not cause them. When the strobes fall, the input pairs
of the comparators on cf and ff return to VDD and pull the open flash
inputs up through their gate capacitance, faster than the 1 um reset
devices can hold them. With 4 um resets the same deck gives 144 mV on cf
at ff_hot, but ff then peaks at 197 mV when the fine fold closes, so the
widening was not taken. Both stay open. The same deck puts the largest
gate oxide of every folding switch at 1.37 V at ff_hot (2.37 V on M4 in the
first circuit) and bootsw M8 at 1.39 V, because the sequencer's enable
edges are slower than the front-end deck's.

Generator errors on narrow devices
----------------------------------

The kit's Magic generator drew the 0.2, 0.3 and 0.5 um devices of the
comparator with DRC errors of its own: the gate via came within 0.2 um of
the contact vias, the gate contact metal within 0.11 um of the dogbone
contacts, and the contact metal of the 0.2 um devices was below the M1
area rule (Magic DRC of the first drawn column). Devices under 0.6 um now
get the generator's gate contact 0.1 um further out (``gate_to_polycont``
0.32), no generator gate via, and a gate via 0.45 um higher on an M1 strip
drawn by the script, with M1 added below the dogbone contacts.

TopMetal1 tab flagged against its own capacitor
-----------------------------------------------

Magic flagged MIM.e where the TopMetal1 tab that takes each hold
capacitor's top plate to its via left the capacitor, because the
capacitor was a subcell and Magic did not see the tab as part of the plate
it checks against. The capacitors are now flattened into the column after
the generator draws them, and both DRC decks pass.

Column placed 12 um too high
----------------------------

The first LVS run found every comparator cut off from the array's ports.
getcell places a cell by its bounding box, which starts 12.15 um below the
column's origin where the port spines run down into the array channel, so
every column sat 12.15 um too high and no spine reached its track. The
script now places the box at the column's lower corner.

End dummies not dropped by LVS
------------------------------

The end dummies of the input row first had their gates on vss and both
sides on tail. LVS keeps such a device, because its gate differs from its
other terminals, and the layout had eight NMOS devices more than the
schematic. The dummy gates are now on tail too, so each dummy carries no
current and LVS drops it.

Offset from asymmetric wiring of the latch
------------------------------------------

The first extracted array tripped at +84 to +184 mV instead of -51 to
+47 mV (``signoff sim`` of trimspan at tt, extracted against schematic).
Every device had its drain on the left, so the source strip of MLN (xn)
ran 10 um beside the drain strip of MLP (op), and the tracks and spines of
op and xn were neighbours. The extraction gave 8.0 fF from op to xn against
3.4 fF from on to xp, and 49 fF on op against 45 fF on on. The two halves
of the latch, their tracks and their spines are now mirror images, the
tail and clock inverter devices are split in two halves at the row ends,
and each track runs only from its spine to its furthest stub, with the two
nets of a pair on equal spans. op and on then carry 30.1 and 30.0 fF, and
the common offset fell to about +8 mV.

Unused copy of the PMOS contact tracks
--------------------------------------

The script laid the contact tracks of the PMOS row twice, once below the
rails between the rows and once above them. The stubs reached only the
upper set, so the lower seven tracks (xn, dp, on, clkb, op, dn, xp) ran
across the whole column as if they were shields, 0.3 um apart. They put
5.5 fF on op and 3.9 fF on xn (extraction of the first cut against the
same layout without them). The rails now come first and the tracks are
laid once above them.

Clock spines beside the latch nets
----------------------------------

Moving the decision rails away from the latch nets first left the spine of
clk beside xn and that of clkb beside xp. The strobe and its complement
move in opposite directions while the input pair integrates, and every
trip point moved to about +35 mV (trim span bench at tt, extracted). Both
clocks now sit near the edges of the column with the decision rails, and
the latch nets have supplies and the held trim gates beside them.

Trim span of the extracted array
--------------------------------

With symmetric wiring the extracted array reaches only -26.3 to +42.3 mV
at tt, against -50.7 to +47.2 mV for the schematic in the same bench. The
trim loads act on a latch output that carries about 30 fF of wiring in the
layout, while the schematic estimates 1 fF (CWN, CWP). The largest parts
on op are 8.1 fF to vdd, 5.1 fF to xp and 3.8 fF to dn, from the device
strips of the PMOS row, the M4 spines and the M2 stubs. The same bench on
the schematic of the array with 30 fF added on each of op and on (tt,
``signoff sim --schematic`` on a netlist edited outside the project) gave
-33.3 to +32.9 mV, a span of 66 mV against 69 mV extracted, so the load
accounts for the span and the remaining +8 mV is the offset of the wiring
that is left. With 9.6 um trim loads and the same 30 fF the schematic
reached -38.0 to +33.5 mV at ss_cold, so wider loads alone do not restore
the span.

Moving the trim loads into the PMOS row beside their outputs did not lower
the load, and taking the contact vias of the wide devices on their lower
quarter only saved about 1 fF.

We then tried a denser latch. Each attempt below was extracted through
``signoff extract signoff/cmp_array.toml`` and run with ``signoff sim
signoff/cmp_array.toml trimspan --corner tt --samples 0``. The wiring is
the extracted capacitance of each net of the coarse sign comparator (the
other seven columns are the same within 0.1 fF). Coverage is the worst
comparator, given as lowest and highest trip point.

======= ============================================ ==== ==== ==== ==== =================
attempt layout change                                op   on   xn   xp   tt coverage (mV)
======= ============================================ ==== ==== ==== ==== =================
0       first cut                                    30.1 30.0 25.6 24.5 26.3 (-26.3/+42.3)
1       unused copy of the PMOS contact tracks gone  24.6 24.5 21.7 20.0 24.9 (-24.9/+44.4)
2       latch pair and refresh switches in halves    24.5 24.4 21.6 19.6 not run
3       spines 1 um from the latch nets, dp and dn   22.7 23.2 20.9 19.2 0.1 (-0.1/+68.9)
        at the edges, clk beside xn, track orders
        balanced
4       clk and clkb moved to the edges              22.8 23.2 20.6 19.3 25.7 (-25.7/+40.7)
5       xn track 0.3 um further from the vss rail    22.8 23.2 20.3 19.3 28.0 (-28.0/+39.8)
6       as 5, refresh switches whole again           23.1 23.5 20.5 19.4 26.7 (-26.7/+39.2)
======= ============================================ ==== ==== ==== ==== =================

Wiring is in fF. Attempt 6 also reached only 18.9 mV (-18.9/+49.3) at
ff_hot, the same as attempt 5, so attempt 5 is kept. The whole ``signoff run
signoff/cmp_array.toml -j 2`` on it passed DRC in KLayout and Magic, LVS
and the planted fault, and gave these extracted trip points:

========== ============ ============ =============
corner     lowest (mV)  highest (mV) coverage (mV)
========== ============ ============ =============
tt         -28.0        +39.8        28.0
ss_cold    -28.0        +30.4        28.0
ff_hot     -18.9        +48.5        18.9
========== ============ ============ =============

The wiring on op and on fell by a quarter and on xn and xp by a fifth, but
the span did not follow. It is 67.8 mV at tt against 68.6 mV for the first
cut, 58.4 against 56.4 mV at ss_cold and 67.4 against 71.9 mV at ff_hot,
where the worst coverage fell from 21.4 to 18.9 mV. The schematic of the
array with 23 fF on each output gave a span of 71.3 mV at tt and with
30 fF 66.2 mV, so the extracted array still acts like about 30 fF on a
grounded output. What is left on op is mostly fixed by the devices: 4.6 fF
to xp along the drain and source strips of MLP, 2.0 fF to on and 1.9 fF to
the strobe. The +6 mV offset at tt grows to +15 mV at ff_hot, which costs
the low side most. This stays open. The layout alone cannot reach 40 mV,
because the span of the present trim loads falls short of 80 mV even in the
schematic with the wiring that is left.

Schematic runs of the same bench with 30 fF on each output and changed
trim loads (netlists edited outside the project, the ladder as it is)
give these trip points of the worst comparator in mV:

============================ ============= ============= =============
trim loads MCT, MCR (L 0.5)  tt            ss_cold       ff_hot
============================ ============= ============= =============
6.4 um, as drawn             -33.3/+32.9   not run       not run
12.8 um                      -33.1/+45.4   -39.4/+38.2   -16.3/+45.4
19.2 um                      -32.9/+54.6   -45.4/+48.5   -12.4/+47.8
19.2 um, tref +40 mV         not run       not run       -20.4/+39.4
MCT 19.2 um, MCR 12.8 um     not run       -105.6/-9.9   -162.6/-115.7
19.2 um, tref, taps raised   -68.9/+73.3   -74.7/+56.9   -40.5/+77.3
============================ ============= ============= =============

Wider loads widen the span at tt and ss_cold but not at ff_hot, where it
stays near 60 mV from 12.8 um on, and raising tref only moves it. With
19.2 um loads and tref 40 mV higher, trim gates 0.1 V above the present
taps reach +96.2 mV at ff_hot, while gates 0.1 V below them reach only
-20.2 mV. The low side at ff_hot is therefore set by the load on on
(gate on tref), which stays inverted through most of the fall. No load
size alone reaches plus and minus 40 mV at every corner. With 19.2 um
loads, tref 100 mV higher (about 0.41 VDD) and every trim tap 0.1 V higher
(about 0.20 to 0.54 VDD) the schematic reaches 40.5 mV at ff_hot, with no
room for the +15 mV offset that the extracted array shows there. The step
sizes of that range were not checked.

Coarse reference taps
---------------------

The searches at tt and ss_cold (schematic) trimmed c0 to codes 26 and 30
and c2 to codes 7 and 3, ten to fourteen steps away from mid-code, so the
built-in thresholds of c0 and c2 sat near 160 to 170 mV at their inputs
against the 118 mV that calibration presents. A bisection of the DC input
at mid trim codes (``make metastable``, tt) put the trip point of c0 at
4.86 LSB against 8. With mismatch on top, c0 and c2 could run out of trim
at ss_cold. rch and rcl now sit 0.0309 VDD from rc, 0.71 of the former
difference, and the first bisection round of the same deck at tt then
bracketed the trip point of c0 between 5.86 and 7.29 LSB. The searches
of the CI run of commit 5231535 (schematic) then trimmed c0 and c2 to codes
16 and 17 at tt, 18 and 14 at ss_cold and 16 and 19 at ff_hot, all within
three steps of mid-code. f2 still trims to code 12 at every corner while
f0 stays at 16, which the fine reference taps and the late fine sign of
the next note do not yet explain.

Fine sign late at ss_cold
-------------------------

A probe of calibration state 4 at ss_cold (schematic, mid trim codes)
showed the fine sign deciding -11 mV with dn rising from 0.8 ns to 1.5 ns
after its strobe, so the fine fold closed at the same time as the fine
flash strobe and f0 was trimmed against a fine flash input still on its
way. State 3 decides about 0.3 ns sooner and its fold closes just before
the strobe. A ramp at ss_cold after the supply change (``signoff sim`` of
the ramp bench, schematic) lost 17 codes with 2 reversals, in whole upper
halves of fine segments, which matches a fine sign that decides or
settles after its budget. Review row 25 already found the 1.6 ns strobe
interval short at ss_cold. The decisions in the converter are slower than
in the comparator deck because the top plates sit at about 0.82 V at
ss_cold. Wider strobe spacing or a higher input common mode is the next
step, and the ramp at ss_cold stays open.

Coarse fold late at ss_cold
---------------------------

In the CI run of 78302df the wake bench at ss_cold gave code 40 for a DC
input at the centre of code 32, before power-down and from the second
conversion after release, while the first conversion after release gave
32. A six-period deck with that input and the run's trim codes
(schematic, Gear, reltol 1e-3, KLU) shows why. At tt the top plates make
the coarse move at 4.3 to 4.5 ns into the period and cf settles at
-230 mV by 4.7 ns, 0.2 ns before the coarse flash strobe at 4.9 ns. At
ss_cold the move comes at 5.0 to 5.1 ns and cf settles at -197 mV only at
5.3 to 5.6 ns, so at the strobe cf still holds its reset level (0.2 mV)
and c0 decides high: m = 1 and the code is 8 too high. The coarse sign
sees only 8.4 mV there, and a small input makes it decide slowly; the
sequencer and the DAC drivers add their own delay (seq_decision_delay).
The 1.7 ns spacing of review row 25 would not cover this case at
ss_cold, which needed about 2.2 ns from the coarse sign's strobe.

We proposed to rest each flash input pair, before its fold closes, at
the level that a zero input gives after the fold (cf_p reset to a tap
near 0.8 VDD instead of VDD), so that a late fold would give the count of
a small input. The review of that change (design review rows R1 to R3)
showed that the coarse rest charge flips sign through the fine fold and
would lose 24 codes, and that a late fold also hits inputs that are not
small, because a latch's delay falls only with the logarithm of its
input. The change was dropped. The fix is timing, in the path from the
coarse sign to the fold or in the strobe interval, and the wake row and
the ramp at ss_cold stay open.

Decision at a trip point
------------------------

``make metastable`` holds the converter's DC input at the trip point of
c0, found by five rounds of eight parallel runs that bisect the input, and
converts it for two periods after one of warm-up, at mid trim codes. It
then converts half an LSB either side and checks that the code at the trip
point lies within 1 LSB of those codes and that no bottom plate of any DAC
group sits between 20% and 80% of VDD at 9.8 ns into the period.

At tt (schematic, the circuit before the coarse reference taps moved,
with the first two bisection rounds still on the folding switch without
its pass node) the input was held within 11 uV of the trip point at
4.86 LSB. Both periods
gave codes within 1 LSB of their neighbours (38 and 37, between 37 and
40), the rails of c0 read 0 and 1.2 V, and no DAC group was at mid-rail.
At ss_cold the first attempt reached a bracket of 80 uV at 6.87 LSB
(after the tap change) before it was stopped to give the cores to a CI
run. A second attempt on the circuit of 78302df stopped in its third
round, because the decisions of c0 over eight levels 0.07 mV apart were
not monotonic (0, 1, 0, 0, 1, 1, 1, 1). With reltol 1e-4 the same eight
levels all decided low, and the bisection found the trip point 0.12 LSB
(about 2 mV) higher than at reltol 1e-3. So the converter decks' reltol
of 1e-3 resolves a decision near a trip point only to a few tenths of a
millivolt and places it up to 2 mV off at ss_cold. The bench now runs at
reltol 1e-4. Its third attempt (``make metastable CORNER=ss_cold``, 78302df
circuit and ba0527c bench, schematic) held the input within 10 uV of the
trip point at 7.64 LSB. Both periods gave codes within 1 LSB of their
neighbours (35 between 35 and 41, then 41 between 35 and 41), the rails
of c0 read 0 and 1.08 V, and no DAC group was at mid-rail. The
neighbours half an LSB either side are six codes apart, which is the
converter's error at ss_cold around the coarse boundary (codes 36 to 39
are missing from the ramp there), not a metastable decision.


Decision rails loaded by the logic
----------------------------------

Each decision rail drove the gates that hang on it in seq and enc, up to
55 um of gate on dn of c1, from the comparator's minimum output stage,
whose pull-up takes its current from the other latch output. In a
one-comparator deck at ss_cold (schematic, the strobe through the
sequencer's strobe gates) that load delayed the rail by 0.52 ns against
the same rail with 5 fF. seq_check had driven its decisions from ideal
sources, so no deck had seen it.

We put a two-inverter buffer on each rail, outside the comparator, so
that the latch outputs keep their load. Three sizings were tried in the
same scratch deck at ss_cold, with dn of c1's gates as the load:

=================================== ============ =======================
buffer (stage 1 N/P, stage 2 P/N)   added delay  rail reset after the
                                                 strobe falls
=================================== ============ =======================
inv_2 then inv_8 (1/2, 8/4 um)      0.22 ns      not measured
1.5/0.5 then 6/1 um                 0.14 ns      0.94 ns
2/0.3 then 10/0.5 um                0.13 ns      beyond the 1.5 ns window
=================================== ============ =======================

The second is ``railbuf``. The third gains 10 ps but leaves the rail
high too long for the track that follows. The comparator decision deck
(``make check DECK=cmp_decision``), whose load also carries the ready gate
and the encoder's transmission gate, gives 0.19 ns from the unbuffered
rail to the buffered one at ss_cold, 0.12 ns at tt and 0.09 ns at
ff_hot, against an aim of 0.1 ns at ss_cold. The aim stays open in
``signoff/pending`` (rail_buffer_delay). A 1 mV decision now takes
1.32 ns from the bench edge at ss_cold, and half an LSB 1.12 ns.

Torn codes at the output register
---------------------------------

With the retimed clock the fine flash strobe comes 1.3 ns before the
rising clk_s, and a fine flash decision at a small input arrives close
to the register edge. The old register latched the encoded code, so a rail
rising while the latches were open could change one output bit through a
short path and not the other through a long one, which gives a code off
by more than one LSB. An undecided fine comparator also read as high in
some bits (through its low dn rail) and as low in others.

The encoder now registers the eight raw decisions first and encodes the
registered decisions and their inverses only.
In the first cut the latch nodes drove the encoding gates directly, and
enc_check at tt gave five codes that were exact complements of the
expected ones (57 read as 6): the latch of the coarse sign could not flip
its 10 fF of gates through its transmission gate within the pulse. Each
latch node now drives one inverter. enc_check gives no wrong code at tt,
ss_cold and ff_hot, with the rails held for the buffer's reset time of
each corner. A delay cell before the write pulse, tried first to give the
fine flash more time, left only 76 ps between the closing of the pulse
and the reset of the coarse sign's rails at ss_cold (make budget), while
the fine flash had 1.5 ns to spare, so it was taken out. enc_check now
gives 0.67 to 1.0 ns between the closing of the pulse and the fall of the
rails.

Comparator memory through the integration-node reset
----------------------------------------------------

The integration nodes xn and xp were reset by 0.2 um / 0.3 um PMOS
devices. With the roughly 20 fF of wiring that the drawn array adds to
each node, the 2.2 ns reset of the retimed clock did not bring them back
to VDD. At the next strobe the node that the last decision had pulled
lower was still the lower one, so the comparator started each conversion
partly decided towards its previous result. On the extracted array at
ss_cold, inputs of +1 and +1.5 mV after a high decision were decided
wrong.

``benches/cmp_memory.sp`` measures it on one comparator with 20 fF
estimated on xn and xp, at the converter's reset timing and with the
strobe through the sequencer's strobe gates. Conversions alternate
between a preset of plus or minus 30 mV and a probe that steps by 0.1 mV,
and the deck prints the trip point after high and after low presets.

============ ================ ================ ==============
corner       shift, 0.2/0.3   shift, 0.5/0.13  1 mV decision
============ ================ ================ ==============
tt           1.9 mV           below 0.1 mV     0.866 to 0.734 ns
ss_cold      6.5 mV           below 0.1 mV     0.991 to 1.081 ns
ff_hot       0.3 mV           below 0.1 mV     0.620 to 0.614 ns
============ ================ ================ ==============

At ss_cold the old devices left xn and xp up to 119 mV below VDD and
13.9 mV apart at the strobe, and the new ones 1.7 mV and 0.23 mV. The old
comparator looked faster at a fixed 1 mV input only because its nodes
started partly discharged, and after a high decision it decided that
input wrong. Measured 1 mV above each trip point, the new reset costs 8 to
11 ps at ss_cold. A sweep at ss_cold left 0.9 mV of shift at 0.3 um and
none from 0.4 um up, with the decision slowing again beyond 0.5 um from
the added junction capacitance. The drawn array uses the same sizes and
stays DRC and LVS clean (``signoff run signoff/cmp_array.toml``), and its
extracted coverage is 28.0, 27.3 and 18.9 mV at tt, ss_cold and ff_hot.
All other figures here are from the schematic (``make check
DECK=cmp_memory``).

Trim-path settling with the shorter reset
-----------------------------------------

The retimed clock cuts the coarse sign's reset from 2.8 to 2.2 ns, and the
hold capacitor of a trim gate is refreshed only during the reset. The
trim-path bench (``signoff sim signoff/adc.toml trimpath``, schematic) now
leaves a binary-search step 1.22, 2.05 and 0.93 of a code short at the
first strobe at tt, ss_cold and ff_hot, and 0.14, 0.46 and 0.07 of a code
at the second, against 0.94, 1.65, 0.68 and 0.09, 0.30, 0.04 before. The
second strobe, which the calibration reads, misses its 0.1 at tt as well
now. Three changes were tried at ss_cold on copies of the netlist:

================================================ ======== ========
trim path                                        first    second
================================================ ======== ========
as built (6 um leaves, 12 um upper levels)       2.05     0.46
selector devices twice as wide                   1.66     0.26
selector devices four times as wide              1.78     0.40
twice as wide, trim string at half resistance    1.22     0.16
================================================ ======== ========

Wider devices add junction capacitance on the taps and the selected net
faster than they cut resistance, and halving the trim string costs about
0.18 mW at tt and still misses 0.1. None of them was adopted, and the rows
stay open with their figures. The refresh switch inside the comparator
and the 180 fF hold capacitor are the rest of the time constant, and both
belong to the drawn array, which is redrawn next.

First conversion after the operating point
------------------------------------------

Each record segment starts from an operating point, which is not the
periodic state of a converter that has been running. With one warm-up
period, the ramp at tt (development run, schematic) read 31 for its
conversion at 32.26 LSB, the first of a segment, while ``make linearity``
at tt puts the lower edge of code 32 at 32.13 LSB, so code 32 went
missing. The wake bench at ff_hot likewise read 31 in its first period and
32 in every later one for an input in the middle of code 32. Every
segment now runs three warm-up periods, and the wake bench takes its
steady code from the second to the fourth conversion. ``make continuous
CORNER=tt`` (schematic, commit aebc21c) then converted the sndr bench's
128 conversions in one segment after the same three warm-up periods. Its
codes equal those of the eight segments of the CI run of f2e56d2 at every
one of the 128 conversions (36.29 dB both, 1.169 mW), so three warm-up
periods leave no start-up error in the record at tt. The other corners
have not been compared.

Code edges after calibration
----------------------------

``make linearity`` runs a ramp of 512 conversions from 1 LSB below to
1 LSB above full scale (a pitch of 0.129 LSB) after the converter's own
trim search, and places every code edge from the count of conversions
below it. These runs (schematic, commit 3e01bd8, with one warm-up period
a segment of 32 conversions, before the warm-up became three) give:

=============================== ================= =================
figure                          tt                ss_cold
=============================== ================= =================
DNL                             -0.48 to +0.29    -0.61 to +0.29
INL (against ideal edges)       0.53              0.45
cs edge, from the end-point line +0.13            +0.39
c0, c1, c2, worst edge          -0.22, -0.33,     -0.17, -0.18,
                                -0.15             -0.28
fs, f1, f0 and f2, worst edge   -0.12, -0.19,     +0.21, -0.19,
                                +0.30             -0.29
narrowest code                  32 (0.65 LSB)     32 (0.39 LSB)
=============================== ================= =================

The INL holds a gain error of about 1.2%: the edges spread from -0.39 LSB
at code 1 to +0.39 LSB at code 63. Against the line through the end
edges, the coarse sign sits 0.39 LSB high at ss_cold, with the f0/f2
edge above it 0.22 LSB low, so code 32 is only 0.39 LSB wide there. In
calibration at ss_cold, the top plates still carry 3.5 mV of differential
at the coarse sign's gated strobe and settle to 1.9 mV (the planned raise
of 1/8 LSB) only 0.1 ns later, because the c1 unit that falls to vcal
at the end of the calibration zero pushes vcal 41 mV above its level,
and the fine reference ladder recovers slowly at ss_cold. That accounts
for about 0.1 LSB of the coarse sign's error. The rest is the trim step
(a search leaves up to half a step either way) and the difference between
the kicks of calibration and conversion (kickback_residue). Errors above
0.15 LSB are not yet corrected at their cause, and each segment's first
conversion, which read low in these runs, is in the figures.

Decisions at the sign comparators' trip points
----------------------------------------------

With the held strobes, ``make metastable CORNER=ss_cold COMPARATOR=cs``
and ``COMPARATOR=fs`` (schematic, commit c2cb680 with mid trim codes,
reltol 1e-4) held the DC input within 6 uV of each trip point, at
0.110 LSB for the coarse sign and 4.490 LSB for the fine sign, and
converted it for two periods after a warm-up period. Each code lay within
1 LSB of the codes half an LSB either side (cs: 33 between 30 and 33 in
both periods; fs: 35 and 36 between 35 and 37), both rails of the
deciding comparator had resolved to the supplies, and no DAC group sat at
mid-rail. The neighbours are several codes apart because the comparators
are not trimmed in this deck.

Load gates still moving 50 ns after waking
------------------------------------------

A conversion sampled 50 ns after power-down release was reported to read
31 for a DC input in code 32 at ss_cold, with the search's codes of that
corner held on the pins (cs 17, c0 18, c1 17, c2 15, fs 15, f0 17,
f1 15, f2 12, which put the edges of code 32 at +0.28 and +0.81 LSB),
because tref was still about 17 mV low. The wake bench then started
after six awake periods and a sleep of six periods, read its own
search's codes, and first checked a conversion 52 ns after the release.
It now starts from the deepest sleep (every analog node, the hold
capacitors and the bootstrap plates at VSS, pd high from the operating
point) and releases pd 1.9 ns after a rising clk_s. ``wake_held`` holds
the codes above, and both print each comparator's load-gate difference
against a run that never slept.

With the ladder of a7c439a (one trim string of 8 kOhm, tref on the
reference string), ``wake_held`` (schematic, ss_cold) gave tref 15.6 mV
below its settled value at the coarse sign's strobe of the conversion
sampled 50.1 ns after release, but the selected trim gates lagged more
(cs 30.7 mV low), because the trim string also recharges the eight
selector trees and the trim-side hold capacitors. Each comparator's two
gates were 12.7 to 14.6 mV from their settled difference (1.245 mean tap
steps), with the trim side low, which moves the trip points the other way
from a low tref. Every conversion read 32, also at +0.35 and +0.54 LSB
and with 100 ps clock edges and 10 fF on every code and decision pin, so
the reported code 31 was not reproduced. A DC sink that held tref 17 mV
low in a run that never slept moved the coarse sign's edge above
+0.6 LSB, so an error of that size does move codes.

Cause: both strings drain to VSS in a long sleep. After release the trim
string recharges the selectors' trees and the trim-side hold capacitors,
and the reference string the 1.7 pF behind tref, which take charge only
while their strobes are low (2.2 ns of each period for the coarse sign).
The gates recovered with a time constant of 16 to 20 ns at ss_cold; the
reference string alone recovers in 3 ns.

Attempts, each on the gate error 50 ns after release at ss_cold and the
trim bench (schematic):

1. Both strings twice as stiff (m=2): gate error 1.5 mV (0.13 steps).
2. Both strings three times as stiff: 0.19 mV (0.016 steps), 1.650 mW at
   tt against 1.165 mW (a dev deck of eight conversions of the sndr
   bench's sine with mid codes), but the fine sign stepped 5.06 mV at
   ff_hot and ss_cold's high side reached only +40.09 mV. The fine sign's
   lane at ff_hot stepped 5.20 mV with only the reference string stiff
   and 4.88 mV with only the trim string stiff: the reference string's
   lower impedance moves the operating levels of its kicked taps.
3. The trim string three times as stiff, the reference string as before,
   and tref tied to a trim tap: 0.3 mV (0.026 steps). Tied to t15, ff_hot's
   low side reached only -39.60 mV; tied to t16, ss_cold's high side
   +38.19 mV and the fine sign's step 5.04 mV at ff_hot.
4. As 3, with tref the tap of a 1 kOhm divider across t16 and t15: at
   0.3282 VDD, -42.81 to +40.09 mV at ss_cold, -41.24 to +60.99 mV at
   ff_hot and steps up to 4.96 mV. At 0.3276 VDD with the lowest trim tap
   moved from 0.12 to 0.115 VDD: -43.15 to +40.28 mV at ss_cold and
   -41.14 to +61.24 mV at ff_hot, steps up to 4.80 and 4.93 mV.

In the first mismatch run of the last circuit (trim bench at tt, 8
samples), the divider sat inside the ladder and the reference string's
lowest segment was one piece, so every device after the ladder drew other
mismatch values. The worst sample then reached only -32.9 and +32.7 mV,
with the low side unmet on 7 samples and the high side on 3, where the
same seed had given the low side unmet on 2 and the high side met on all
8 with the ladder before (spans of single comparators moved by their own
offsets, up to 19 mV). The divider is now its own cell, placed last in
the trim bench, and the lowest reference segment is two pieces again.

The last is the circuit now. ``wake_held`` gives a gate error of 0.25 mV
at most (0.022 steps), tref 1.0 mV from its settled value, and no wrong
code. The dev deck draws 1.519 mW at tt. In the CI run of 860c8a5
(schematic) the load-gate error is 0.001, 0.017 and 0.000 steps at tt,
ss_cold and ff_hot with each corner's own search, every wake, ramp and
trim row holds, SNDR is 36.13 dB and the power 1.526 mW. The extracted
array's trim coverage, already short, fell from 28.0, 27.3 and 18.9 mV to
25.9, 24.7 and 17.5 mV, short on the low side. The trimpath bench gives
residuals of 0.50, 1.60 and 0.24 codes at the first strobe and 0.037,
0.32 and 0.010 at the second, at tt, ss_cold and ff_hot, against 1.22,
2.05, 0.93 and 0.14, 0.46, 0.07 before. The trim span keeps only a few
tenths of a mV beyond 40 mV on ss_cold's high side.
