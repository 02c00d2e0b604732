Converter design
================

The converter samples the differential input on the bottom plates of a
400 fF capacitive DAC per side and resolves six bits in two folding steps
of three bits. All eight comparators are the same dynamic latch. Each has a
signal pair and an equal reference pair whose gates sit on taps of the trim
ladder, so the built-in threshold scales with VDD like the full scale. A
PMOS MOS-capacitor load on one latch output, whose gate is fed from the
trim ladder through a 5-bit tap selector, trims the trip point. During
calibration the DAC presents every threshold with the same charge-sharing
gain loss that the signal sees:

.. math::

   A_C = \frac{C_{DAC}}{C_{DAC} + C_T + C_C}, \qquad
   A_F = \frac{C_{DAC}}{C_{DAC} + C_T + C_C + C_F}

One LSB is VDD/64 at the input. Moving one DAC unit (6.25 fF) on one side
shifts the differential top-plate voltage by one LSB.

Nets
----

=============== ==========================================================
net             function
=============== ==========================================================
top_p, top_n    DAC top plates, reset to VDD while tracking
cf_p, cf_n      coarse flash inputs, reset to VDD while tracking
ff_p, ff_n      fine flash inputs, reset to VDD while tracking
bus_p, bus_n    sampling buses behind the bootstrapped input switches
rt              reference tap of the coarse sign comparator
rc              reference tap of the coarse middle and fine sign comparators
rch, rcl        reference taps of the coarse outer comparators
rf              reference tap of the fine middle comparator
rfh, rfl        reference taps of the fine outer comparators
tref            trim-load gate of the fixed side of every comparator
t0 .. t31       trim taps, shared by the eight tap selectors
vtrim0 .. 7     selected trim voltage of comparator k
vcal            VDD/8 tap of the fine reference ladder, near VSS when off
=============== ==========================================================

The sampled input ``inp`` lands on the P side and ``inn`` on the N side.
After sampling, ``v(top_n) - v(top_p) = A (V - Δb)``, where V is the
differential input and Δb the difference of the bottom-plate levels (P
minus N) in LSB, which is zero in the neutral pattern. Note that the DAC
group c1 (the calibration unit) and comparator c1 (the coarse middle
comparator) are different things, and that the comparator inputs are named
by their nets, never inp and inn.

Comparators
-----------

=== ====== ============== ============= ======= ==========================
k   name   inputs (p, n)  refs (p, n)   strobe  threshold at the input
=== ====== ============== ============= ======= ==========================
0   cs     top_n, top_p   rt, rt        clk_cs  0
1   c0     cf_p, cf_n     rcl, rch      clk_cf  -VDD/8 (times A_C)
2   c1     cf_p, cf_n     rc, rc        clk_cf  0
3   c2     cf_p, cf_n     rch, rcl      clk_cf  +VDD/8 (times A_C)
4   fs     cf_p, cf_n     rc, rc        clk_fs  0
5   f0     ff_p, ff_n     rfl, rfh      clk_ff  -VDD/64 (times A_F)
6   f1     ff_p, ff_n     rf, rf        clk_ff  0
7   f2     ff_p, ff_n     rfh, rfl      clk_ff  +VDD/64 (times A_F)
=== ====== ============== ============= ======= ==========================

A comparator resets while its strobe is low, with both decision rails
``dp`` and ``dn`` low. After the strobe rises, ``dp`` goes high when
``v(inp) - v(inn)`` lies above the trip point and ``dn`` goes high
otherwise. The rails hold until the strobe falls. A higher trim code
raises the trip point, monotonically. ``dec[k]`` is ``dp`` of comparator k.
It is valid from its decision until the buffered rails reset, 0.55 to
1.08 ns after the strobes fall, and the trim search samples it on the
falling edge of clk_ff, 0.5 ns into the next period.

The signal and reference pairs are 6 um / 0.25 um in two fingers and the
NMOS latch pair is 10 um / 0.3 um. The first circuit had 3 um / 0.2 um
latch devices, and one comparator with ideal trim-gate sources showed an
input-referred offset sigma of 17.9 mV over 20 fixed-seed mismatch
samples at tt, most of it from the latch pair. Half of the tail current
flows in the reference pair, so the signal pair divides the latch offset
only weakly. With the present sizes the same design run gave 7.9 mV, and
a 1 mV decision takes 0.61 ns at tt, 0.90 ns at ss_cold and 0.51 ns at
ff_hot (schematic, one comparator with 5 fF on each rail). Through the
strobe gates, the rail buffer and the heaviest rail's load, and with the
0.5 um integration-node resets, it takes 0.86, 1.30 and 0.69 ns from the
bench edge (``make check DECK=cmp_decision``).

Clocks
------

The bench drives every clock through 50 ohm with 50 ps edges. At 100 MS/s
the period is 10 ns, and each period starts with clk_s rising.

======== ======== ======== ==================================================
clock    rises    falls    function
======== ======== ======== ==================================================
clk_s    0        2.0 ns   track while high; the decisions are registered
                           after the rise
clk_cs   2.7 ns   10.5 ns  coarse sign
clk_cf   4.6 ns   10.5 ns  coarse flash, held until the coarse sign is ready
clk_fs   6.7 ns   10.5 ns  fine sign, held until the coarse flash is ready
clk_ff   8.7 ns   10.5 ns  fine flash, held until the fine sign is ready
======== ======== ======== ==================================================

The intervals are unequal. The coarse sign interval (1.9 ns) carries the
coarse fold and an 8-unit move, the coarse flash interval (2.1 ns) the
residue move of up to 12 units, and the fine sign interval (2.0 ns) the
fine fold and a one-unit move. The 0.7 ns from the end of track to the
coarse sign covers the opening of the top-plate and input switches and the
move of the bottom plates to the neutral pattern. With a 2.0 ns track the
front-end deck samples a 49 MHz full-scale input within 0.04 LSB at tt.
At ss_cold it leaves 0.59 LSB, and 0.70 LSB with a 2.5 ns track, so the
bandwidth of the bootstrapped switch sets that figure, not the track.

The strobes fall 0.5 ns into the next period. Each comparator resets
while its strobe is low, so the coarse sign has the shortest reset,
2.2 ns. The buffered decision rails fall 0.55 ns (ff_hot) to 1.08 ns
(ss_cold) after the strobes, and must be low before track ends, because
the sequencer gates its moves with ck only while clk_s is high.

Timing budget
-------------

The budget of each interval at ss_cold comes from ``make budget
CORNER=ss_cold``, which runs short converter decks (schematic, the
whole adc_core with its own drivers and loads) with a DC input that puts
half an LSB at the deciding comparator, and from the comparator decision
deck for the 1 mV decision. Times run from the middle of the bench edge.
The decision is taken at the buffered rail, the sequencer delay from the
rail to the first fold or DAC group gate that moves, and the settling
until the deciding node stays within a quarter LSB of its value at the
next strobe. The slack runs from there to the gated strobe at half
supply, which comes 0.14 to 0.17 ns after the bench edge when it is not
held.

============= ======== =========== ======== ========== ========= =======
interval      input    decision,   decision sequencer  settling  slack
                       half LSB    at 1 mV
============= ======== =========== ======== ========== ========= =======
hold          0.5 LSB  (none)      (none)   (none)     0.57 ns   0.28 ns
coarse sign   0.5 LSB  1.10 ns     1.30 ns  0.26 ns    0.40 ns   0.32 ns
coarse flash  24.5 LSB 1.11 ns     1.30 ns  0.19 ns    0.35 ns   0.59 ns
fine sign     4.5 LSB  1.04 ns     1.30 ns  0.27 ns    0.26 ns   0.61 ns
============= ======== =========== ======== ========== ========= =======

The hold runs from the end of track to the settled top plates. The
coarse flash row is the largest residue move (c2 at 3 VDD/8, 12 LSB). A
1 mV decision takes 0.20 ns longer than half an LSB, which the coarse sign
interval covers. A smaller input holds the strobes after it.

The fine flash decides in the time left before the output register. At
ss_cold a half-LSB fine flash decision (f1) takes 1.12 ns and arrives
0.79 ns before the register closes, 0.63 ns after clk_s rises, and the
coarse sign's rails reset 0.81 ns after that.

Decision rails
--------------

Each decision rail leaves the comparator through a minimum output stage
whose PMOS takes its source from the other latch output, so a rail rises
only after the latch has decided and both rails stay low while it is
undecided. The logic hangs up to 55 um of gate on one rail (dn of c1
drives an 8x inverter, an AOI21, two OAI211 group gates, the encoder and
the ready gate). Charged from the latch outputs through the output stage,
that load added 0.3 to 0.5 ns to every decision at ss_cold.

Each rail therefore has its own buffer (``railbuf``, two inverters on the
logic supply) outside the comparator, so the latch outputs see the same
load as before. The buffer is skewed for the deciding edge. The first
inverter has a 1.5 um NMOS against a 0.5 um PMOS and trips early as the
rail rises, and the second has a 6 um PMOS against a 1 um NMOS. The
falling edge is slower and has the whole reset to complete.

Ready-gated strobes
-------------------

The flashes tile the range without redundancy and each strobe fires once.
A sign comparator that decides after its fold should have settled leaves
the next flash reading its inputs at the reset level, which gives a coarse
count of 1 or 2 for an input near zero, an error of eight codes. A
decision is late for inputs below a fraction of an LSB, and a 128-point
ramp with a 0.52 LSB pitch puts a sample that close to the coarse sign's
trip point in a large share of runs. We therefore hold each later strobe
inside the IP until the comparators before it have decided:

=========== ===========================================================
strobe      fires at the later of
=========== ===========================================================
sk_cs       clk_cs
sk_cf       clk_cf, and either rail of cs high plus a delay
sk_fs       clk_fs, and a rail of each of c0, c1 and c2 high plus a delay
sk_ff       clk_ff, and either rail of fs high plus a delay
=========== ===========================================================

A NOR2 of the two buffered rails falls when a comparator has decided.
The delay after it (a ``delay`` cell of two 0.5 um long inverters and the
gates around it) covers the sequencer, the fold and the DAC move that
follow the decision. It is built from the same kind of gates as the
sequencer, so it follows the logic over process, supply and temperature.
pd gates every strobe as before. The bench's edge is the earliest time a
strobe fires, and a late decision delays the strobes after it by its own
lateness.

Output register
---------------

The encoder registers the eight raw decisions (``dp`` of each comparator)
in pulsed latches and encodes the code after them. The write pulse closes
about 0.6 ns after clk_s rises at ss_cold, so a fine flash decision that
arrives after the rising clk_s is still taken, and the decisions are held
until the buffered rails reset, 0.67 to 1.0 ns after the pulse closes
(enc_check at the three corners). A rail
that rises while a latch is open therefore moves one registered decision,
never part of the encoding, and a comparator that has not decided reads
as below. The encoding uses each registered decision and its inverse only.
The latches hold the code through power-down.

Conversion
----------

1. Track. The top plates and both flash inputs are reset to VDD through
   PMOS switches, and every bottom plate follows its sampling bus.
2. The top-plate switches open first (sampling instant). The bootstrapped
   input switches then open and the bottom plates take the neutral pattern,
   with the D groups (15 units) at VDD and every other group at VSS.
3. Coarse sign s = dec[0]. The coarse folding switches close straight
   (s = 1: cf_p to top_n, cf_n to top_p) or crossed, and the DAC moves k = 8
   unit steps towards zero: for s = 1 the P side's U groups rise by k units
   and the N side's D groups fall by k units, for s = 0 the other way round.
   The coarse flash then sees ``A_C (|V| - VDD/4)``.
4. Coarse flash count m from c0, c1, c2. The move becomes k = 4m + 2.
5. Fine sign r = dec[4] on the coarse flash inputs. The fine folding
   switches close straight (r = 1: ff_p to cf_p) or crossed, and the move
   becomes k = 4m + 3 for r = 1 and 4m + 1 for r = 0.
6. Fine flash count f from f0, f1, f2.
7. The code, encoded from the decisions registered after the next rising
   edge of clk_s, is

   ========= ============================
   bit       value
   ========= ============================
   d[5]      s
   d[4:3]    m, inverted when s = 0
   d[2]      r, inverted when s = 0
   d[1:0]    f, inverted when s differs from r
   ========= ============================

DAC groups
----------

Each side has 64 units in eleven groups, each with its own bottom-plate
driver.

====== ===== ============= ======================================= ==========
group  units at neutral    moves                                   cal zero
====== ===== ============= ======================================= ==========
u8     8     VSS           rises with bit 3 of k                   VSS
u4     4     VSS           rises with bit 2 of k                   VSS
u2     2     VSS           rises with bit 1 of k                   VSS
u1     1     VSS           rises with bit 0 of k                   VSS
d8     8     VDD           falls with bit 3 of k                   VDD
d4     4     VDD           falls with bit 2 of k                   VDD
d2     2     VDD           falls with bit 1 of k                   VDD
d1     1     VDD           falls with bit 0 of k                   VDD
c1     1     low rail      none; on the N side the low rail is     VDD
                           vcal
r16    16    VSS           none                                    VDD
r17    17    VSS           none                                    VSS
====== ===== ============= ======================================= ==========

The largest move is 15 units, so no top plate rises above VDD up to one
LSB beyond full scale.

Bootstrapped switches
---------------------

The input switches (bootsw, one a side) and the folding switches (foldsw,
four a flash) are NMOS switches with the same bootstrap. While the switch
is open, C1 is charged to VDD through M3 and its bottom is held at vss. When
en rises, M4 joins the top of C1 to the switch gate and M2 lifts the bottom
to the switch input, so the gate sits close to VDD above the input. M4
takes its gate from a pass node that follows the bottom of C1 while the
switch is closed and returns to vdd when en falls, so M4 never sees more
than VDD. The gate of an
open bootsw is discharged through a two-device stack. foldsw discharges its
gate into en through M6, whose gate is at vdd.

====== ====== ======= ==================================================
cell   pin    dir     function
====== ====== ======= ==================================================
both   en     in      closes the switch while high
both   vdd    supply  analog supply
both   vss    supply  analog ground
bootsw in     in      analog input, also lifts C1
bootsw out    out     sampling bus
foldsw a      inout   the side that lifts C1 (top plate or cf)
foldsw b      inout   the far side (cf or ff)
====== ====== ======= ==================================================

A fold closes on the decision of the strobe before it, and its flash input
must settle before the next strobe 1.6 ns later. The front-end deck
(``make check DECK=frontend``) closes a fold with a 50 ps edge and reads the
flash input 0.5 ns later.

Every oxide of the front end must stay within 1.45 V, apart from the spike
of an edge. The front-end deck prints the largest gate-source, gate-drain
and gate-bulk voltage over every MOS device of bootsw, foldsw and the
drivers, the largest voltage across a MIM capacitor, and the overshoot of
the top plates and coarse flash inputs above VDD, over four periods. It
also prints how long any gate-source or gate-drain voltage stays above
1.45 V. The schematic gives these figures (``make check DECK=frontend`` at
each corner, with the 2.0 ns track):

============================== ========= ========= =========
figure                         tt        ss_cold   ff_hot
============================== ========= ========= =========
bootsw gate oxide, V           1.56      1.44      1.66
bootsw time over 1.45 V, ps    123       0         131
foldsw gate oxide, V           1.29      1.23      1.41
driver gate oxide, V           1.27      1.16      1.37
gate-bulk, V                   2.14      1.94      2.33
junction, V                    2.14      1.94      2.33
MIM capacitor, V               1.20      1.08      1.32
top-plate overshoot, mV        67        53        73
coarse flash overshoot, mV     81        69        95
fold settling at 0.5 ns, LSB   0.0045    0.0104    0.0040
============================== ========= ========= =========

The bootsw figure is M8 for about 33 ps after each rising edge of en, while
the bottom of C1 floats below vss. The gate-bulk figure is M1 of a closed
foldsw, whose gate sits VDD above an inverted channel, so the oxide sees
the gate-source voltage. The junction figure is the drain of foldsw M6 on
the boosted gate, and the wells of M3 and M4 sit at the same level. Both
are reverse-biased junctions to the substrate, for which no rating was
checked here. The time over the limit is the sum over the four periods.
The deck has no comparators, so it misses the larger overshoot of the
flash inputs when the comparators reset, which the design notes record.

Calibration
-----------

With ``cal`` high the input switches stay open. While clk_s is high the
bottom plates hold the calibration zero (32 units of each side at VDD), so
the top plates are charged as for a sampled input at VDD/2. After the
top-plate switches open, the bottom plates take the neutral pattern and
the state that ``cal_thr`` selects. Both folds and every move come from
``cal_thr``. The sign decisions are ignored.

======= ============= ======================== =================== ==========
cal_thr presented     DAC                      folds               trims
======= ============= ======================== =================== ==========
0       0             neutral                  coarse and fine     0, 2, 4, 6
1       +VDD/8        P d4 falls, N u4 rises   coarse              3
2       -VDD/8        P u4 rises, N d4 falls   coarse              1
3       +VDD/64       N u1 rises               coarse and fine     7
4       -VDD/64       P u1 rises               coarse and fine     5
======= ============= ======================== =================== ==========

Codes 5 to 7 of ``cal_thr`` are not used. Folds are straight in
calibration, and each closes on the decision that closes it in conversion
(the coarse fold on the coarse sign, the fine fold on the fine sign), so
every comparator decides with the same load on its inputs as in conversion. The c1 units of both sides are at VDD
during the calibration zero and fall afterwards, the P unit to VSS and the
N unit to vcal (VDD/8 from the fine reference ladder, which runs only in
calibration). This raises every presented threshold by 1/8 LSB, about half
a trim step at the comparators, so that a binary search that ends up to
one step below its target leaves the trip point centred on it. The fine
reference ladder has 550 ohm segments, so that vcal takes the charge of the
falling N unit and settles again by the coarse sign's strobe at tt (260 uA
at tt while calibration runs). At ss_cold, with the retimed clock, vcal is
still 41 mV high at the bench edge of clk_cs, and the top plates carry
3.5 mV at the gated strobe against the 1.9 mV they settle to (design
notes, code edges after calibration).

Trim path
---------

Each comparator carries a PMOS MOS-capacitor load on each latch output.
The load on ``op`` takes its gate from the comparator's own tap selector,
and the load on ``on`` takes its gate from ``tref``, which every comparator
shares. Both gates are held on 180 fF cap_cmim hold capacitors. The
capacitors keep the gates still while the outputs fall, which sets the trim
strength, and without them the span shrinks to about 30 mV.

The refresh switches that join each hold capacitor to its tap are driven
from the inverted strobe inside the comparator. They open before the
outputs move and close through a weak pull-up shortly after the strobe
falls. The charge that a falling output pushes onto its gate returns to
the same gate when the output resets, and no decision-dependent charge
reaches the shared taps. A switch driven from the integration node, as in the first
circuit, turned back on as its source was pushed down and pumped charge
into the ladder at every decision.

The ladder has two strings on one power-down signal:

- The reference string (22.8 kOhm, about 50 uA) carries the reference taps
  of the comparators, each decoupled by 97 fF against kickback.
- The trim string carries the 32 trim taps and no capacitor. It is three
  copies of an 8 kOhm string in parallel (2.7 kOhm, about 450 uA), so its
  taps are at most about 0.7 kOhm. Decoupled taps on one string with the
  reference taps made every code step settle over several periods,
  because the trim taps followed the slow recovery of the decoupled nodes.
- tref is the tap of a 1 kOhm divider across t16 and t15 (``tref_div``),
  at 0.3276 VDD. The reference string's lowest segment stays in two
  pieces where tref was tapped before, and in the trim bench the divider
  is the last instance, so the fixed-seed mismatch samples draw the same
  values for the other devices as before tref moved.

Both strings drain to VSS in a long sleep, and so do the selectors'
trees and the sixteen hold capacitors behind the refresh switches, which
recharge only while their strobes are low (2.2 ns of each period for the
coarse sign). A conversion 50 ns after release reads its thresholds from
the difference of each comparator's two load gates, so both must be back
by then, and both now recover from the one stiff string. With one copy of
the trim string and tref on the reference string, whose hold capacitors
slowed the whole string, the gates recovered with a time constant of 16
to 20 ns at ss_cold, and 50 ns after release each comparator's two gates
were still 13 to 15 mV from their settled difference (1.2 mean tap
steps). With tref on the reference string made three times stiffer as
well, that error fell to 0.2 mV, but the lower reference impedance moved
the reference taps' operating levels and the fine sign stepped 5.06 mV at
ff_hot (design notes). The three copies of the trim string draw about
0.36 mW more at 1.2 V.

The trip point moves little with a low trim gate, because the load stays
inverted through the whole output fall, and steeply with a high one. The
slope at the top of the range is about 1.6 times steeper at ff_hot than at
ss_cold. The 32 trim taps run from 0.115 to 0.458 VDD, and their spacing
follows the steepest corner at each code, first from a design deck with
ideal gate sources and then from the trim bench, so that the most
sensitive comparator (the fine sign at ff_hot) steps by at most about
4.9 mV. tref at 0.3276 VDD places the span between ss_cold, where the high
side is short, and ff_hot, where the low side is, and the lowest tap moved
from 0.12 to 0.115 VDD for the low side at ff_hot. The span leaves only a
few tenths of a mV beyond 40 mV at ss_cold (trim bench runs in the design
notes). The rppd segments are sized with their 35 ohm um ends, and the
power-down switches are 24 um (reference) and 32 um a copy (trim).
Before, the reference taps sat about 1% of VDD below the input common
mode that they stand for, which cost about a tenth of the span at
ss_cold.

The tap selectors have 6 um NMOS leaves and 12 um devices in the upper four
levels, through which every code passes, because the top taps sit at
0.49 V at ss and 1.08 V, where a pass device has little overdrive. The
refresh switches are 6 um.

A code change settles within two periods but not within the 2.2 ns reset
of the coarse sign that follows it. The trim-path bench
(``make bench BENCH=trimpath``) sweeps one comparator's code over its 32
values and then steps it through a binary search, with the code changing
as the strobe falls. It prints the gate voltage at the first and second
strobes after each step against its settled value, in codes. The
calibration logic drops the first decision after each code change.

The latch outputs feed their output inverters' sources crosswise, so
``dp`` rises only when ``on`` is low and ``op`` high, and the other way
round. Both rails stay low while the latch outputs fall together, and the
sequencer, which moves the DAC on the rails, never sees both high.

Logic
-----

seq and enc are hand-written subcircuits (``spice/seq.spice``,
``spice/enc.spice``) over gate leaf cells drawn in xschem: inverters,
NAND, NOR, AOI and OAI gates, a tristate inverter, a transmission gate and
a tie cell, each in one size. Every clock input meets its power-down gate
first. seq holds 296 MOS devices with its ready gates and enc 146 with its
decision register, and the rail buffers add 64, so adc_core holds 1439.

The encoder's d3 select once took two transmission gates driven by dp0 and
dn0. While the decisions reset, both rails are low and both PMOS devices
conduct, which shorted m0b to m0 and drew 182 uA from vddd in power-down
and in part of every period. The select now uses dp0 and its inverse.

Power-down
----------

While ``pd`` is high, clk_s and the strobes are gated off inside the IP,
both ladders are off, the input, top-plate, flash-reset and folding
switches are open with the bootstrapped gates discharged, and every
bottom plate is driven to VSS. The trim codes are pins here and stay on
the logic supply in the product.

Stability and start-up
----------------------

The converter holds no feedback amplifier and no self-biased block, so no
stability or start-up row applies. The blocks that might look like one
are these:

- The trim and reference ladders and the fine reference ladder are rppd
  strings between the supply and a power-down switch. Their taps settle as
  RC nodes, with no loop and no bias point to find.
- The bootstraps of bootsw and foldsw recharge their capacitors from the
  supply through switches in every cycle, and start from any charge.
- The rail buffers and the delay cells are static CMOS inverters, and the
  comparators are latches reset in every cycle.

The wake rows cover the recovery of the ladders, the hold capacitors and
the bootstraps after power-down. Their benches start from the deepest
sleep, with every analog node at VSS and pd high from the operating point,
and release pd 1.9 ns after a rising clk_s, so that the first conversion
checked is sampled 50.1 ns after the release. The steady code and the
settled load gates come from a run that never slept.

Calibration logic
-----------------

The start-up search is not built yet. The transistor benches run the same
search from the bench, one transient a step. The logic must keep to these
rules, which the converter's ports fix:

- The five states run in the order of the table above, and each search
  sets the trim code from bit 4 down to bit 0. A bit is kept when the
  comparator's ``dec`` is high with the trial code, because a higher code
  raises the trip point.
- Each search step takes a majority of three decisions, sampled on the
  falling edge of clk_ff that ends each calibration conversion (0.5 ns into
  the next period), where it also moves its pins. In the zero state four
  comparators sit near their trip points together and the held strobes
  push the fine flash past the rising clk_s, so an earlier sample would
  read an undecided f1 as low. The first
  conversion after a code change is dropped, because a code step is not
  settled by the first strobe after it.
- The search starts only after pd has been low for 50 ns, and starts again
  from the first state if pd rises before it ends. The codes are held
  through power-down afterwards.

Comparator array layout
-----------------------

The eight comparators of ``cmp_array`` are drawn by one Magic script
(``layout/cmp_array.tcl``, ``make layout``), which places the kit's device
generators and wires them. Each comparator is a column of 15.5 um, and the
columns sit at a pitch of 16.5 um above a channel of M3 tracks that carries
the shared nets of the array. The tap selectors and ladders stay schematic.

Each column has three device rows between four channels of M3 tracks:

- The signal and reference pairs are one row of single 3 um fingers on a
  shared diffusion in the order IP RN IN RP RP IN RN IP, so every pair has
  its centroid in the middle. A dummy finger closes each end with its gate
  and both sides on ``tail``. The tail device is split into two halves at
  the ends of the row.
- The NMOS row holds the latch pair, the output pull-downs, the refresh
  switches of the hold capacitors and the clock inverter. The latch pair
  and the refresh switches are drawn as two parallel halves each (5 um and
  3 um), which keeps the row 5 um high.
- The PMOS row holds the precharge and latch devices, the output stages and
  the two trim loads MCT and MCR, each beside the devices of its own output.

The two halves of the latch are mirror images, contacts included, and the
tracks and M4 spines of every pair of nets are placed in mirror order, so
that ``op`` and ``on`` (and ``xn`` and ``xp``) carry equal wiring. The
spines of the latch nets keep 1 um from their neighbours, and the clocks
and decision rails have their spines near the column edges. Gates
leave their rows upwards and contacts downwards, each on an M2 stub to its
track, and every net joins its tracks on one M4 spine. Substrate and well
taps run as strips at the bottom, between the NMOS and PMOS rows and at the
top. The two 11 um hold capacitors sit on one M5 plate over the devices.

Ports are labelled on M3 (shared nets) and M4 (the trim gate and the two
decision rails of each comparator) in the order of the ``cmp_array``
subcircuit. The schematic for LVS is netlisted from ``cells/cmp.sch`` with
xschem's ``lvs_ignore``, which leaves out the two 1 fF estimated wire loads
of each comparator. The simulation netlist keeps them.

The configuration ``signoff/cmp_array.toml`` holds the array to zero DRC
errors in KLayout and Magic, an LVS match and a capacitance-only
extraction, and runs one row on the extracted array, its trim coverage
(``benches/trimspan.py``). That bench feeds the array from the schematic
trim ladder with both reference gates of every comparator on one tap and
every trim gate on t0 and then on t31. The inputs and strobes come through
50 ohm with 50 ps edges. It bisects each comparator's trip point to
0.25 mV and prints the trip points, the worst low and high ends and their
coverage, the smaller of the worst high end and the negated worst low end.

The table gives the worst comparator of the extracted array at each corner
from ``signoff run signoff/cmp_array.toml -j 2`` on the present layout, and
the same bench on the schematic of the array at tt (``signoff sim ...
--schematic`` on the first layout, whose schematic is the same). The whole
run took about 4.5 minutes on two cores of a shared machine. The eight
extracted comparators lie within 5 mV of each other.

========== ============ ============ ============= ========================
corner     lowest (mV)  highest (mV) coverage (mV) source
========== ============ ============ ============= ========================
tt         -28.0        +39.8        28.0          extracted
ss_cold    -28.0        +30.4        28.0          extracted
ff_hot     -18.9        +48.5        18.9          extracted
tt         -50.7        +47.2        47.2          schematic
========== ============ ============ ============= ========================

The extracted array misses the 40 mV coverage at every corner. The design
notes give the cause (wiring load on the latch outputs) and the layouts
tried against it. Each latch output carries about 23 fF of extracted
wiring and each integration node about 20 fF. The array carries 1.91 pF
of extracted wiring capacitance in all and covers 7432 um2 (figures of the
same run).

.. figure:: cmp_array.png

   The drawn array, eight columns over the channel of shared nets, drawn
   from ``build/layout/cmp_array.gds`` by ``scripts/plot_layout.py``
   (``make plot``).
