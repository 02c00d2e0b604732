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
gates. With it, adc_core holds 1234 MOS devices against the 1000 of the
CPU budget. Sharing one output for the c1 and r16 groups of both sides and
tying r17 inside the DAC would save about 8 devices. This stays open.

Trim code not settled at the strobe after a code change
-------------------------------------------------------

The first converter run converted a 63/128 fs sine at 30.4 dB at tt
(schematic, benches/converter.py sndr, run outside signoff). Near mid-scale
the coarse sign decided 0 for an input of +1.5 LSB, 26.6 mV on the top
plates. The trim bench puts the sign comparator's trip point at 2.2 mV for
code 16 and about 34 mV for code 24, with steps of 3.9 mV (schematic,
benches/trim.py at tt), and the bench-side search had stored code 24
against a presented target of 7.9 mV. Held on DC pins in calibration state
0, code 24 decides 0 as it should (schematic, one-off run). In the search
the selected trim voltage of a comparator creeps over several periods after
each code change (0.164, 0.252, 0.322, 0.338 V in four steps of one run),
because the five NMOS pass devices of the tap selector pass taps near
0.4 V with little overdrive and charge the 25 fF MOS-capacitor gate slowly.
Each search step is read 3.3 ns after its code changed, so the search
keeps bits that a settled code would reject and stores codes up to 8 steps
off. This is the case that the review row on trim settling predicted.

The fix is in the trim path: a tap selector that settles within about
1 ns (wider or complementary pass devices, or trim taps nearer VSS, where
NMOS devices conduct well), checked by a bench that steps a code and reads
the trip point at the next strobe. A search that holds each trial code for
two periods and reads the second would hide the fault rather than fix it,
and costs 25 periods a converter bench.

Wake bench at the corners
-------------------------

In the CI run of commit c95950a (schematic) the wake bench gave the
steady-state code after release at tt, but at ff_hot 4 of the 4 checked
codes differed from the code before power-down, and at ss_cold the
operating point of the wake deck failed ("timestep too small" at the first
time point) with the sleep-forcing switches in place. The ff_hot codes come
from the same unsettled trim search as the ramp errors and sit at an input
only half an LSB from a code edge. The ss_cold failure is in the bench. Its
fix is to start the forcing switches open at the operating point and close
them only after pd rises. Both stay open.
