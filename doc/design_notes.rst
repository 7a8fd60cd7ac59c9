.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

=====================
keaflash design notes
=====================

Each note gives a failure met while the first cut was built, its cause and
its fix. Every circuit figure comes from a schematic simulation with
estimated wire loads. A figure from a scratch run that the project does not
keep is marked so, and the others name the bench and the run.

1 Encoder
=========

1.1 Ones count too deep for one period
--------------------------------------

The first encoder counted the ones of the cleaned thermometer code with an
adder tree. Synthesised in a scratch run against the slow standard-cell
library (not kept, the encoder flow is still to come), its path from the
input register to the output register took about 4.0 ns, where the period
leaves 2.3 ns after clock-to-output and setup. The count was replaced by a
window encoder: each output bit is an OR of count windows, and each window is
the AND of one clean bit and the inverse of another. Its depth is a few gates.
Note that the window encoder gives a large error for two adjacent bubbles,
where a ones count gives at most 2 LSB. The three-input majority removes every
single bubble first, so only a double bubble reaches the windows.

1.2 Double clock edges from the bridge
--------------------------------------

The first analog-to-digital bridges had a band between in_low and in_high.
A slow CLKD edge then passed the band as a rise, a fall and a second rise,
and the encoder registered twice. Every adc_bridge now has in_low equal to
in_high at half of VDDA.

1.3 One transient a run with d_cosim
------------------------------------

A second tran, or a reset, in an ngspice run that holds a d_cosim instance
hangs. Every bench with the encoder inside runs one transient.

1.4 Reset test passed on known inputs
-------------------------------------

The first reset test drove known THERM values before the reset was released,
so the output register would have read known data even without a reset.
The test now holds the inputs unknown until release, so only the reset can
make the outputs known.

1.5 Compiled encoder not found from a clone
-------------------------------------------

The d_cosim smoke test passed in the working tree and failed in a fresh
clone under a folder name with capitals. ngspice lowercases the whole
netlist, sim_args included, so the compiled encoder was not found, and
ngspice still ended without an error while the outputs stayed at zero. The
test now reaches the compiled encoder through a lowercase link in its run
folder, as the sign-off does for its decks, and fails on the message that
the file could not be opened.

1.6 Icarus and break
--------------------

The Icarus version on this machine refused break inside the bench's loops.
The loops were rewritten with an exit flag.

2 Latch and clock buffer
========================

2.1 Tail too wide at fast_hot
-----------------------------

In scratch runs of the latch alone (not kept), with a 6 um tail, XN and XP
fell to about 0.09 V at ff, 1.32 V, 125 C before
the outputs separated, so the input pair lost its gain during integration.
Decisions at 18 mV came out wrong and the SR latch stayed in its old state.
The tail was cut to 2 um, which keeps the pair near gm/ID 6 to 8 while it
integrates.

2.2 SR latch hysteresis
-----------------------

The first NAND SR latch took OUTN and OUTP on the top device of each NMOS
stack. The gate charge of that device then followed the held state, and the
latch ignored alternating inputs of 2 mV at every corner (scratch runs of
the latch alone, not kept). OUTN and OUTP now
drive the bottom devices, and the latch follows 0.25 mV.

2.3 Latch offset from the cross-coupled pair
--------------------------------------------

With a minimum-length cross-coupled pair the latch offset was 6.25 mV
sigma, and the NMOS pair gave 4.3 mV of it, because the integration phase
divides it only by about 2. The cross-coupled devices moved to L 0.3 um and
the input pair to 20 um by 0.3 um, which gave 3.2 mV sigma for the latch
alone. These sigmas come from scratch runs of the latch alone at typical
with 24 seeds (not kept). The slice offset of the offset bench is the
figure that counts (2.38 mV at typical in the sign-off run of commit
1ddc06b).

2.4 Encoder clock against THERM
-------------------------------

CLKD is taken two inverters after CLKL, so the encoder clock rises about
56 ps after the latch clock at fast_hot. The first THERM timing run
(signoff sim therm_delay at fast_hot, -40 C) counted the SR latches leaving
their power-up state, which happens on the first clock edge, and reported
11 ps of margin. The first conversion is now left out. The earliest THERM
change after CLKD is then 114 ps at fast_hot, -40 C, in the sign-off run of
commit 1ddc06b.

2.5 Control-section traps in the slice benches
----------------------------------------------

The bisection loops met three ngspice traps. The characters > and >= in let
and if are read as output redirection, so gt and ge are used. A vector made
by let after a tran is lost when the next tran becomes the current plot, so
every loop variable is made once before the first tran. Measure names that
match node names (op2, q1) break the measure, and transition is not
accepted as a vector name.

3 Converter
===========

3.1 Latch kickback on VIN
-------------------------

The first ramp (signoff sim ramp at typical, before the latch was final)
reported VIN 8 mV low at every sampling edge. The latches
kick VIN through the preamplifiers by about -8 mV as they evaluate and +8 mV
as they reset, and the ramp script read VIN at the CLKD edge, inside the
kick. VIN is now read a tenth of a period before the sampling edge. The
ladder taps see the same kick, but it has decayed to 0.17 mV at the next
sampling edge (signoff sim kickback at typical, before the latch input
equalizer of 3.2), and to 0.13 mV in the sign-off run of commit 1ddc06b.

3.2 Memory after full-scale steps
---------------------------------

At each reset edge the latch input pair gives its channel charge back to its
gates while the tail and the X nodes are precharged. After a full-scale
sample the two gates sit about 0.5 V apart and the higher one takes the larger
share, so the preamplifier outputs were pushed toward the previous decision
(OP0 reached 1.85 V with VDDA at 1.32 V in a scratch run of the therm_delay
deck at fast_hot, 125 C, not kept). The interpolated nodes recover in
about 0.7 ns and had not settled 1.25 ns later. With VIN stepping between
0.625 V and 1.075 V, THERM0 and THERM2 read 1 at the low samples, and the
therm_delay bench counted 7, 4 and 8 wrong bits at typical, slow_cold and
fast_hot, 125 C (signoff sim therm_delay on commit 102e587). No slow ramp shows this, so the project row step_decisions
was added.

Two PMOS devices per latch, gated by OUTP and OUTN, now short INP to INN once
the decision is made. The reset kick then reaches both inputs alike and is
common mode. Every full-scale step is decided right at the three process
corners (0 wrong bits in the sign-off run of commit 1ddc06b). The
preamplifier outputs still rise to about 1.7 V at the reset edge (scratch
runs, not kept), so the latch input gates and the equalizer's drain junction see more
than VDDA for a short time. Their reliability has not been assessed.

3.3 Stop time in a control section
----------------------------------

The first ramp and THERM timing decks ran tran with the stop time as a
parameter expression inside the control section, where parameters are not
expanded, and ngspice refused the run with an invalid TSTOP. The stop time
is now written out, with a comment beside the parameters that it follows.

3.4 CPU time of the CI stages printed as zero
---------------------------------------------

.ci/run read the CPU time of its children with `times` inside a command
substitution, which runs in a subshell with no children of its own, so
every stage printed 0 s (.ci/run of commit f8c6c2f). It now writes
`times` to a file from the script's own shell and reads it back; the
.ci/run of commit 0d7bc0f printed 239 CPU-minutes for make test.

4 Sizing tables
===============

The first delay table at slow_cold ran its regeneration transient for
400 ps, shorter than the regeneration at minimum width there, so the time
constant could not be read. The transient was lengthened.

5 Slices over the array
=======================

5.1 Offset of the upper slices
------------------------------

The offset bench first measured only T(16). It now takes the slice as a
parameter, and the offsets sweep (`make offsets`) runs T(16), the top direct
slice T(30) and the interpolated slices T(29) and T(31) with the same 30
seeds. The first sweep, on the landed circuit with the slice fixture of 5.2,
gave the sigmas below (signoff sim offset at typical, 30 samples, slices 16,
29, 30 and 31, commit 5ef0da8).

.. list-table::
   :header-rows: 1

   * - Slice
     - Mean (mV)
     - Sigma (mV)
     - Largest (mV)
   * - T(16)
     - 0.85
     - 2.67
     - 6.62
   * - T(29)
     - -0.09
     - 3.93
     - -8.59
   * - T(30)
     - 0.88
     - 4.21
     - 10.43
   * - T(31)
     - 0.12
     - 3.79
     - 9.21

Every slice misses the 2.5 mV limit, T(16) included. The array alone gives
much less: the same seeds on the thresholds bench (DC, no latch) give 1.73 mV
at T(16), 1.51 mV at T(29), 2.07 mV at T(30) and 1.51 mV at T(31). The latch
share referred to the input is therefore about 2.0 mV at T(16) and 3.2 mV to
3.6 mV at the top. The latch alone was 3.2 mV sigma (2.3), and the DC gain
of the preamplifiers is 3.28 at T(16) and 1.76 at T(30) (DC sweep of the
array at typical), so the latch counts about twice what its own offset and
the DC gain predict.

The latch input differential at the sampling edge reaches 83 % of its DC
value at T(29) (scratch transient of the slice fixture at typical with VIN
3 mV above T(29), not kept), so incomplete settling explains only part of
it. The same run shows the reset kick lifting OP28 to 1.75 V with VDDA at
1.2 V. Each latch input pair forms and gives back about its full channel
charge at every edge, into nodes of several kilohms, and any mismatch of
the two input devices turns part of that charge into a differential error
that the latch integrates.

5.2 Slice fixture
-----------------

The offset and decision decks each carried a copy of the slice fixture: the
clock buffer with its spine, the array and all 31 latches with their output
loads. One offset sample took 210 s to 260 s of CPU, and the 60 samples of
the offset row were about 80 % of the CPU time of the sign-off run. The
fixture is now one file, bench/slice.inc, typed out by
bench/slice_fixture.py. The measured latch and two neighbours each side are
whole kf_latch cells, and the other 26 keep their tail, input pair and
precharge devices without the regeneration, so the clock buffer, the
preamplifier outputs and the ladder see the same load and kickback at about
half the device count. VDDA and VSSA each have 0.5 ohm and 200 pF. A nominal
run of the offset deck then takes 66 s of CPU at typical.

5.3 Latch input stage
---------------------

The StrongARM input pair was clocked. It filled its channel while deciding
and gave the charge back at the reset edge, which lifted the preamplifier
outputs up to 0.6 V above VDDA (1.75 V at OP28 with VDDA at 1.2 V in the
scratch run of 5.1, 1.76 V at OP0 at fast_hot, -40 C in the review run) and
spread the slice offset as 5.1 describes. The latch now has an input stage
that is never clocked: the 20 um by 0.3 um pair runs at about 0.8 uA/um from
a tail whose gate is at VDDA, into PMOS loads in triode, and a small
StrongARM decides on its outputs. A copy of the StrongARM input devices,
clocked on the opposite phase, takes up the charge that the StrongARM pair
gives back. The stress bench then gives 1.53 V across a device and 217 mV
beyond a rail at fast_hot, -40 C, both in the SR latch (signoff sim stress
at fast_hot, both temperatures, schematic).

The first form of the input stage had a cascode with its gate at VDDA on
each pair drain. Near the top tap the preamplifier outputs sit only about
0.11 V below VDDA, and the cascode left the pair in triode there: the T(30)
offset sigma was about 8 mV, with 6 of 30 samples beyond the 16 mV search
window (signoff sim offset at typical, slice 30, 30 samples, not kept). The
cascode was removed, which gave 2.58 mV at T(30) on the array of the first
landing.

Four other repairs of the reset kick were tried in scratch runs of the
latch and the converter at fast_hot, -40 C, and dropped. Halving the
clocked pair moved the latch-alone peak only from 1.88 V to 1.81 V, because
the tail rising to the precharged X nodes sets it. Switches holding the
pair's drains at 0 V during reset put the pair in deep triode at every
sampling edge, with offsets beyond 200 mV. A full opposite-phase copy of
the clocked pair cancelled the kick (1.51 V) but left about 80 fF on every
output during reset, and the interpolated outputs settled too slowly (50
wrong bits in the stress deck against 5). A clocked low-current
preamplifier ahead of the StrongARM gave too little gain, with offsets of
6 mV to 13 mV. The small StrongARM of the final latch lifted DN and DP
0.25 V above VDDA through the 15 kohm loads until the opposite-phase copy
took up its charge (0.06 V).

The equalizer is kept. Without it the ladder taps see 0.46 mV of kickback
at typical instead of 1.66 mV, but in-range steps after full-scale ones gave
41 wrong bits against 20 (stress deck, fast_hot, -40 C, scratch runs).

5.4 Attempts on the offset row
------------------------------

The attempts on offset_sigma at its worst slice are recorded here. Every
figure is a 30-sample sigma at typical with the fixed seeds of the offset
bench, on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - T(29) (mV)
     - T(30) (mV)
   * - 1
     - first landing
     - 3.93
     - 4.21
   * - 2
     - latch with the continuous input stage of 5.3
     - 3.71 (16 samples, far latches modelled as the old latch)
     - 2.58
   * - 3
     - as 2, with 30 um pairs in P12 to P16 and every graded load at 60 um2
     - 2.18
     - 2.21 (far latches modelled as the old latch)
   * - 4
     - as 3, with the interpolation strings graded with the loads (5.8);
       extracted array, typical and slow_cold
     - 2.17 typical, 1.81 slow_cold; 2.14 and 1.84 with the six
       bisection steps of 6.5 (CI run of commit bed4dbc)
     - 2.15 typical

The .ci/run of commit 84383b9, on the circuit of attempt 3 with the far
latches modelled as the new latch and the estimated wiring on the array's
ports, gave 2.72 mV at T(30) at typical (its run folders, read before the
run ended). Attempt 3 and that run differ in the far latches, the wiring and
the draws that the seeds give each device, so the true sigma at T(30) lies
near the limit.

On the extracted array (6.1), the same circuit gave 2.15 mV at typical and
1.87 mV at slow_cold at T(30) (signoff sim offset, 30 samples at each
corner, commit 5e4ad9b with the reduced netlist), and the row is met. The
extracted devices draw their mismatch under other names than the
schematic's, so these are other draws: a 30-sample sigma is known to about
13 %, and 2.15 mV and 2.72 mV lie two such steps apart. Pooled, the two
typical runs give 2.45 mV, so the slice meets the limit with little margin.
T(29), however, gave 2.61 mV on the extracted array (5.7), so the row is
not met at its worst slice.

Attempt 4 is the circuit as built: the row is met at its worst slice,
T(29), with 2.14 mV at typical in the CI run of commit bed4dbc, 14 % under
the limit, about one standard error of a 30-sample sigma (5.8).

The wider pairs of attempt 3 cut the array's own share at T(30) from
2.07 mV to 1.74 mV and raise the gain there from 1.76 to 1.98 (DC runs at
typical). They add 0.06 pF of input capacitance at mid-scale, and the
least pair margin at ff, 1.08 V, 125 C stays 22.3 mV at P7.

5.5 Attempts on the in-range step rows
--------------------------------------

The settle bench steps VIN from 1.05 V to levels within 1.5 LSB of T(16)
and T(30). At slow_cold the step that arrives at the CLKL falling edge,
1.26 ns before sampling, leaves T(17) and T(19) wrong, and later arrivals
fail on more interpolated slices. The attempts are recorded below, each
from signoff sim settle at slow_cold on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - settle_ns
     - Wrong bits
   * - 1
     - first landing
     - 1.259
     - 0
   * - 2
     - latch with the continuous input stage of 5.3
     - 1.263
     - 2
   * - 3
     - as 2, with the interpolation strings at 3 R_L instead of 4 R_L
     - 1.263
     - 2

In attempt 1 the earliest arrival converted right and the next one, 0.95 ns
before sampling, did not. The shorter strings of attempt 3 cut the
interpolated time constant by about a fifth and changed nothing, so the
limit is not the interpolated node alone. The preamplifiers are driven hard
by the 1.05 V level before the step, and the equalizer leaves a residue in
the old direction when it opens. That recovery has not been analysed yet,
and attempt 3 was not kept.

5.6 Attempts on the tap kickback row
------------------------------------

The latch's input equalizer shorts INP to INN, the preamplifier and
interpolated outputs, once the decision is made, and releases them at reset,
so every output swings once a period. Through the Cgd of the pair devices
that swing reaches the taps, which are still off their rest value at the
next sampling edge. The attempts are recorded below, each from signoff sim
kickback at typical and settle at slow_cold on the schematic (scratch copies
of the circuit, commit f62e589), against 1.66 mV with 3 wrong bits for the
circuit as built.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - tap_kick_mv
     - settle_ns, wrong bits
   * - 1
     - no input equalizer
     - 0.46
     - twice the wrong bits after in-range steps (stress deck, fast_hot,
       -40 C)
   * - 2
     - equalizer devices 0.5 um instead of 2 um
     - 1.12
     - 1.262 ns, 10 bits
   * - 3
     - tap capacitors 16.3 um by 35 um instead of 16.3 um square (2.15 times)
     - 1.10
     - 1.263 ns, 3 bits

The weaker equalizer trades the kick for wrong decisions after steps, and
the larger tap capacitors cut the kick by a third where their area grew
more than twofold. If the kick keeps falling as the power of the
capacitance that these two points give, the limit takes about six times
today's tap capacitance, some 23000 um2 more array. Neither change was kept. An
equalizer on the latch's own input-stage outputs, which leaves the array
alone, has not been tried; it gives up the reset of the preamplifier
outputs after large steps that the equalizer was added for.

On the extracted array (5.8) the equalizer was removed once more: the taps
then saw 0.414 mV at typical, but step_decisions counted 25, 20 and 25
wrong bits at typical, slow_cold and fast_hot, against 0 with it.

5.7 Slice sweeps on the extracted array
---------------------------------------

After the CI run of commit 0d7bc0f, the slice sweeps were repeated on the
extracted array: signoff sim offset at typical with 30 seeds at T(16),
T(29) and T(31), and signoff sim decision at slow_cold for T(16), T(29),
T(30) and T(31) at both temperature ends, as make offsets and make
decisions run them (run folders build/sweeps/offsets_ext and
decisions_ext, not kept). T(30) comes from the CI run.

.. list-table::
   :header-rows: 1

   * - Slice
     - Offset sigma, typical (mV)
     - Decision, -40 C (ns)
     - Decision, 125 C (ns)
   * - T(16)
     - 1.83
     - 0.605
     - 0.773
   * - T(29)
     - 2.61
     - 0.704
     - 0.861
   * - T(30)
     - 2.15
     - 0.639
     - 0.813
   * - T(31)
     - 2.18
     - 0.701
     - 0.858

T(29), the interpolated slice below the top direct one, is the worst in
both: its offset sigma misses the 2.5 mV limit, and it decides 3 ps later
than T(31). The offset and decision benches now measure T(29), and
offset_sigma stands in signoff/pending with 2.61 mV. The slow_cold offset
at T(29) on the extracted array was not run.

5.8 Top interpolated nodes settled too little before sampling
--------------------------------------------------------------

The offset of T(29) was split by turning the kit's mismatch off
(mm_ok=0) in one part at a time, on scratch copies of commit 65a4c97 with
the extracted array (signoff sim offset at typical, T(29), the 30 seeds of
the row): with mismatch in the latches alone the sigma was 2.34 mV, with
mismatch in the array alone 0.97 mV, and with both 2.61 mV. The latch alone,
on the scratch latch-offset deck with 1.6 kohm sources at the top outputs'
common level, gives 2.71 mV (input pair 1.90 mV, StrongARM pair 1.42 mV,
cross-coupled pair 0.82 mV, loads 0.39 mV; 30 seeds each). Divided by the
DC gain of 2.06 at T(29) (DC sweep of the extracted array at tt) the
latches should have given 1.32 mV, not 2.34 mV.

The cause is settling. The latch's input equalizer shorts INP to INN from
the decision until the reset edge, and the outputs then have half a period
to build up again before the next sampling edge. Two nominal transients of
the slice fixture with VIN 4 mV apart around T(29) gave a slope of
OP28 - ON28 of 1.39 at the sampling edge, two thirds of the DC gain: the
interpolated node, fed through 15.6 kohm from either side and loaded by the
latch input, settled with a time constant near 1.1 ns. The direct top nodes
settle faster behind their 1.6 kohm loads, so the loss fell on the
interpolated top slices.

Two ways were tried, each on a scratch copy with the extracted array.

.. list-table::
   :header-rows: 1

   * - Change
     - Slope at the sampling edge
     - T(29) sigma, typical (mV)
     - Other rows
   * - equalizer removed
     - 2.06
     - not run
     - step_decisions 25, 20 and 25 wrong bits (typical, slow_cold,
       fast_hot); settle 1.261 ns with 20 wrong bits at slow_cold;
       tap_kickback 0.414 mV
   * - strings graded with the loads
     - 1.72
     - 2.13 (netlist lengths edited), 2.17 (redrawn)
     - step_decisions 0; settle 1.263 ns with 3 wrong bits at slow_cold
       and 0 at typical; tap_kickback 1.34 mV

Without the equalizer the preamplifier outputs keep the memory of a
full-scale step (3.2), so it stays. Graded strings keep each half of a
segment at four times the load on either side (the geometric mean of the
two): 15.6 kohm from P0 to P7, falling to 6.1 kohm between P15 and P16.
The interpolated node's source resistance falls with the load, its time
constant to about 0.57 ns at T(29), and the strings are shorter. The one-sided
ends still move T(1) and T(31) by about 0.1 LSB.

The array was redrawn with the graded strings (each resistor starts at its
interpolated end and reaches its direct node on Metal1) and extracted
again; `signoff run signoff/keaflash_array.toml` ended in SIGNOFF PASS with
array_dnl 0.122 LSB. On that extracted array (signoff sim, scratch copy of
the working tree before commit):

.. list-table::
   :header-rows: 1

   * - Slice
     - Offset sigma, typical (mV)
     - Offset sigma, slow_cold (mV)
     - Decision, slow_cold, -40 C (ns)
     - Decision, slow_cold, 125 C (ns)
   * - T(16)
     - 1.85
     - not run
     - 0.606
     - 0.773
   * - T(29)
     - 2.17
     - 1.81
     - 0.669
     - 0.835
   * - T(30)
     - 2.15
     - not run
     - 0.641
     - 0.816
   * - T(31)
     - 1.79
     - not run
     - 0.662
     - 0.833

T(29) stays the worst slice in both, and meets the offset limit by 13 %.
The other rows were run once on the same array: dnl and inl 0.123 LSB
(cross_slow, 125 C, 1.32 V), threshold_error 4.62 mV (cross_slow, -40 C),
pair_headroom 22.7 mV (P7, cross_fast, 125 C, 1.08 V), stress 1.5295 V and
216.7 mV (fast_hot, -40 C), cin 0.858 pF. The settle, therm_delay and
kickback figures of the first table come from the copy with edited
lengths; the CI run of commit bed4dbc gave the same on the redrawn array
(settle 1.263 ns with 3 wrong bits at slow_cold and 0 at typical,
step_decisions 0, tap_kickback 1.34 mV).


6 Drawn array
=============

6.1 Extracted array too slow for the converter benches
-------------------------------------------------------

With the drawn array given its layout in the converter's configuration,
every bench simulated Magic's extraction as written: 415 single-finger
transistors with their shorted dummies, 154 resistors, 1306 coupling
capacitors, and 154 floating nets, the resistor bodies, which no device
touches and which Magic holds with 1e15 ohm to ground. One nominal offset
run at T(30), typical, took 415 s of CPU against 144 s on the schematic
(signoff sim of a scratch copy of the offset bench, commit 35234bd). One
7.8 ns transient of that run took 29.9 s with the fingers merged, 14.8 s
with the floating nets removed as well and 13.0 s on the schematic, with
838 to 848 time points in each, so the floating nets cost in every
solution and not in the step count.

The converter now simulates a reduced netlist, written by
layout/reduce_extraction.py from Magic's extraction (make extraction): the
fingers of a device merged into one with their junction areas summed
terminal by terminal, and each floating net removed by the star-mesh
transform, which is exact for a network of capacitors. It keeps 87
transistors and 1240 fF of Magic's 2278 fF of capacitors, since most of a
body's 3.8 fF to ground had no path to any other net. The offset run above
gave -0.176 mV on both netlists, at 128 s of CPU on the reduced one. The
estimated routes on the array's ports (cir/kf_array_wiring.inc) stay,
since the routes to the latches are not drawn.
The reduced netlist holds 54 % of Magic's capacitance, and signoff asks
for at least half, so a layout change that adds floating bodies or moves
capacitance onto them can fail the match.

6.2 Six-finger pairs
--------------------

The 30 um pairs of P12 to P16 have six fingers a device, drawn A B B A
three times so that the pair stays common-centroid. Fingers of the two
devices can only share a source, so both row ends are A drains, and the
shorted dummies beside them sit on OUTN. OUTN then carries about 11 fF more
than OUTP in the extracted array. DC thresholds do not see it (array_dnl
0.084 LSB in the sign-off of the array configuration). Two rows per pair
(A B B A A B over B A A B B A) would balance it at about 6 um more height.

6.3 Layout fault moved to P8
----------------------------

The planted fault first typed P12's load with a slipped decimal. With the
graded loads at constant area, P12's load is 22.69 um, and 2.269 um is off
the 5 nm grid, so DRC failed before LVS could see the slip. The fault now
types P8's 28.4 um load as 2.84 um, which is on grid and is caught by LVS.

6.4 Tap-typo fault on the drawn array
-------------------------------------

The planted fault that wires P9 to TAP8 patched only the array schematic.
Once the converter simulated the extracted array, the patched schematic no
longer matched the layout, so the DNL bench gave no figure and the fault run
of the .ci/run of commit f8c6c2f failed (no item went from pass to fail).
The fault now makes the same slip in the schematic and in the layout
script, whose tap line of P9 jogs over to P8's, and draws and extracts the
array again before the run. The copy still matches, and the DNL reaches
0.90 LSB at every corner (signoff run of the dnl row on a patched copy).

6.5 CI over 30 minutes after the graded strings
-----------------------------------------------

The .ci/run of commit b49fab9 (graded strings) passed in a fresh clone with
an empty HOME, but took 38 min 15 s and 267 CPU-minutes, against 32 min
49 s and 240 CPU-minutes for commit 0d7bc0f. Every transient bench took
longer there: offset 114 CPU-minutes (60 samples), ramp 71, settle 37,
stress 21, kickback 16, therm_delay 11, decision 6 (run time of each run,
summed). The circuit is not the cause: the kickback run at typical of that
CI, run alone on the idle machine, took 189 s with the graded array and
208 s with the array before it, against 356 s inside the CI. Eight runs at
once on eight cores slow each other, and this run met more of that than
the one before.

The offset bench is the largest share, so it was made cheaper with the
same decisions (bench/offset.sp): six bisection steps instead of seven,
and each step stops after two conversions where they agree, going on to
the third only where they disagree. From the logs of the b49fab9 run, six
steps give 2.14 mV and 1.84 mV against 2.17 mV and 1.81 mV at T(29)
(typical and slow_cold). One sample took 57 CPU-s against 98 CPU-s.

The .ci/run of commit bed4dbc, with that bench, passed in 29 min 31 s and
216 CPU-minutes (12869 s user, 68 s system): offset 80 CPU-minutes, ramp
68, settle 25, stress 14, kickback 10, therm_delay 7.6, decision 4.6. It
gave offset_sigma 2.14 mV at typical and 1.84 mV at slow_cold, the
six-step figures above. The ramp, one run of about 25 minutes a corner,
is now the longest single run.

7 Crossing runs
===============

The slice benches were run once at the two crossing corners, cross_fast (ff
devices with wcs passives, 1.08 V, 125 C) and cross_slow (ss devices with
bcs passives, 1.08 V, -40 C), on the schematic with nominal devices, the
decision (T(31)), therm_delay and stress benches at -40 C and 125 C and the
offset (T(30)), kickback and settle benches at the corner's own temperature
(signoff sim with --schematic and --samples 0, commit 095bb6c).

The figures are listed below against the limits of their rows. The
offset_sigma row limits a sigma over samples, so the nominal offset is
recorded without a limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cross_fast, -40 C
     - cross_fast, 125 C
     - cross_slow, -40 C
     - cross_slow, 125 C
     - Result
   * - offset.offset_mv
     - none
     -
     - -0.18
     - -0.21
     -
     - recorded
   * - decision.delay_ns
     - at most 1.0
     - 0.450
     - 0.589
     - 0.704
     - 0.861
     - met
   * - therm_delay.earliest_ns
     - at least 0
     - 0.174
     - 0.221
     - 0.264
     - 0.315
     - met
   * - therm_delay.wrong_bits
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - kickback.tap_kick_mv
     - at most 0.625
     -
     - 2.48
     - 1.22
     -
     - missed
   * - stress.max_terminal_v
     - at most 1.6
     - 1.283
     - 1.230
     - 1.317
     - 1.242
     - met
   * - stress.rail_excursion_mv
     - at most 300
     - 209.1
     - 160.6
     - 242.6
     - 167.6
     - met
   * - settle.settle_ns
     - at most 1.25
     -
     - 1.263
     - 1.261
     -
     - missed
   * - settle.wrong_bits
     - at most 0
     -
     - 2
     - 2
     -
     - missed

Tap kickback, settle and droop_decisions miss at both crossings as they do
at the process corners, and settle fails as at slow_cold, with T(17) and
T(19) wrong after the step that arrives at the CLKL falling edge. The
kickback is largest at cross_fast, which pairs the fast devices with the
slowest ladder, and there tap 9 swings by about 3 mV in each half period and
is still 2.5 mV from rest at the sampling edge.

The same runs on the extracted array before the strings were graded gave
the same results: offsets +0.07 mV and +0.04 mV, decision 0.452, 0.595,
0.707 and 0.866 ns, earliest THERM change 0.174, 0.221, 0.263 and 0.315 ns
with no wrong bits, kickback 2.09 mV at cross_fast and 0.95 mV at
cross_slow, largest terminal voltage 1.283, 1.230, 1.318 and 1.242 V, rail
excursion at most 242.6 mV, and settle 1.263 ns with 2 wrong bits at
cross_fast and 1.261 ns with 2 at cross_slow.

On the extracted array with graded strings (commit b49fab9; `make
crossings`, whose offset run used the seven-step bench, then signoff sim
of kickback, settle and stress at the two crossings after commit bed4dbc,
each into build/sweeps, not kept), with the offset and decision benches at
T(29): offset -0.57 mV (cross_fast) and -0.88 mV (cross_slow), decision
0.432, 0.569, 0.678 and 0.846 ns (cross_fast -40 C, 125 C, cross_slow
-40 C, 125 C), earliest THERM change 0.174, 0.221, 0.263 and 0.315 ns with
no wrong bits, kickback 2.18 mV at cross_fast and 0.99 mV at cross_slow,
largest terminal voltage 1.283, 1.230, 1.318 and 1.242 V with a rail
excursion of at most 242.6 mV (cross_slow, -40 C), and settle 1.263 ns
with 2 wrong bits at cross_fast and 1.261 ns with 2 at cross_slow. The
rows met at the process corners are met at both crossings, and
tap_kickback, settle and droop_decisions miss there as they do at the
process corners.

8 Behavioural model
===================

The model (keaflash/model.py) takes every parameter from block runs at the
corner of its bench (keaflash/model_blocks.py, each deck with its reader,
run through keaflash/decks.py): the DC transfer of the array
(bench/model_dc.sp), the source resistance of every latch input pair at
its transition (bench/model_sources.sp), the thresholds and gains at the
latch clock edge and every slice's transition under a 50 mV/ns droop from
the array with its latch input loads (bench/model_static.sp), the latch
offsets, decision delays and latch deadline from 31 latches behind their
array sources (bench/latch_offsets.sp), a noise estimate from .noise of
each preamplifier output and of the latch input stage
(bench/model_noise.sp), and the droop transition of T(16), T(17) and T(29)
by their own decisions in the slice fixture (bench/model_slice.sp). No run
of the whole converter goes into it. Subsections 8.1 to 8.5 record the
earlier model; 8.6 on describe the present one.

8.1 Aperture taken from the latch input
---------------------------------------

A bisection over the arrival time of a ramp would give each slice's
aperture from its decisions, at about 24 conversions a slice. The slice
deck instead reads the latch input at the latch clock edge on a rising
and a falling ramp of 5 mV/ns through the threshold, and the difference of
the two readings over twice the dynamic gain times the slope gives the time
by which the latch input lags VIN. The latch's own integration after its
clock edge is common to all slices and is left out. At slow_cold, -40 C,
the direct slice sees VIN 316 ps before its clock edge, the interpolated
T(17) 557 ps and the top slice T(29) 476 ps (signoff sim of the model
bench), so the interpolated slices lag the direct ones by about 0.24 ns.
The model gives each slice the aperture of its kind. Of the 1.0 dB that the
model at typical, -40 C, loses against the ideal quantiser's 31.65 dB, the
skew accounts for 0.32 dB and the threshold errors for 0.58 dB (the same
parameters with zero apertures, and with ideal thresholds, in
keaflash.model; signoff sim of the model bench on the working tree of
section 8.3).

8.2 Encoder image not found outside the sign-off
------------------------------------------------

The first agreement run at typical gave code 0 for every conversion and
placed every transition beyond its bracket (transition_error_lsb 0.3154,
signoff sim of the agreement bench). The bench writes its own decks, and
the sign-off replaces $ROOT only in the decks it runs itself, so d_cosim
could not open the encoder's image. ngspice only warns about that and
leaves the encoder's outputs low. The agreement deck is now inlined with
$ROOT replaced and the image linked into the run folder under a lowercase
name (keaflash/decks.py, shared with the d_cosim smoke test), and a run
whose log holds that warning fails. The ramp post script would have caught
it too, since valid never rises.

8.3 DC thresholds off at the ends
---------------------------------

The first model took its thresholds from the DC sweep of the array. With
the encoder in place (8.2), the agreement run at typical placed T(3) to
T(28) within 0.065 LSB to 0.08 LSB of the model, but the converter's T(1)
lay below the lowest level of its bracket, at least 0.31 LSB under the
model, and T(2) 0.18 LSB under it (signoff sim of the agreement bench,
transition_error_lsb 0.3095). The latch inputs are shorted by the
equalizer once a period and have not settled to their DC values when the
latch samples. At the ends the DC sweep holds a pull from the one-sided
strings (the R1 finding of the design review) that builds up through the
long strings and is only partly there at the sampling edge: the slice
fixture at T(1) put the latch input's zero 2.0 mV below the DC threshold,
and at T(29) 0.11 mV above it (scratch runs of bench/model_slice.sp at
typical).

The model now takes each threshold where its latch input, read at the
latch clock edge in the whole converter, crosses zero between the two code
centres about it (bench/model_edges.sp, one code centre a conversion, 35
conversions), and the gain from the same two readings. The DC sweep still
gives the noise estimate its gains. The edge thresholds lie up to 2.6 mV
from the DC ones at typical, -40 C, with a pattern of about +0.5 mV at
interpolated and -0.3 mV at direct slices. The agreement bench then gave
0.0921 LSB at typical and 0.1976 LSB at fast_hot (signoff sim of the
agreement bench on the working tree before this commit). The edge run costs
about 6 CPU-minutes a corner, more than the rest of the model together.

8.4 Model fault
---------------

SINAD is set by quantisation, the threshold errors and the aperture skew
between slice kinds (30.45 dB at slow_cold, -40 C, with DC thresholds), so
slips in one cell barely move it. Three were tried on the model bench at
slow_cold, -40 C, with DC thresholds (scratch runs, not kept):
150 fF in place of 15 fF on the route of OP16 gave 30.41 dB, a 20 um
instead of 2 um tail in the latch input stage 30.46 dB with the noise
estimate raised from 168 uV to 407 uV, and a 1.3 um instead of 0.13 um
StrongARM tail 30.47 dB with t0 raised from 0.63 ns to 0.87 ns. A
StrongARM tail of 0.2 um or a cross-coupled pair of 0.4 um left too few
slice conversions resolved for the decision delay, and the bench stopped
without a figure.

The model's own figure for metastability is the count of latch decisions
that have not resolved at the CLKD edge that takes them, which the project
row model_unresolved holds at zero in the SINAD row's own runs, slow_cold
at -40 C and 125 C. For one commit (2155a8d) the row took 125 C alone,
where the regeneration is slowest, to save a model run in the fault's
check; it was put back to both ends, since a row is not narrowed to save
CPU time. The planted fault (tests/faults/clkbuf_encoder_phase.patch) wires the
last inverter of the encoder clock to CLKL instead of D1, so that CLKD
rises at the latch reset edge. The model then has 1.13 ns instead of
2.48 ns, and 38 decisions at -40 C and 203 at 125 C are left unresolved
over the sine, against none without it (signoff sim of the model bench on
a patched copy).

8.5 Analyses that drop the loop's vectors
-----------------------------------------

The first noise and latch-offset decks kept their loop values as vectors,
and each noise or transient analysis made a new current plot, so the next
lines found no common level or decision and ngspice printed errors for
every slice. Values that must outlive an analysis are now kept as
variables (`set`) in bench/model_noise.sp, and bench/latch_offsets.sp
updates its bisection bounds with indexed `let` before the next analysis.
The model bench fails a run whose log holds an ngspice error.

8.6 Static part from block runs
-------------------------------

The thresholds and gains at the latch clock edge come from the array with
its extracted wiring and a load on every output pair that keeps the
devices of kf_latch that the array sees while VIN is held: the input stage
with its sizes and the input equalizer (bench/latch_input_load.inc). One
equalizer device of each load has its gate on the inverted latch clock, so
the inputs are shorted from the clock edge to the reset edge, where in
kf_latch the short starts at the decision. Supplies, clock buffer, power
grid and references are those of the converter benches. VIN holds every
other code centre and both ends for two conversions each, and the reading
at the second clock edge is taken as a scaled and shifted copy of the
slice's DC transfer (bench/model_dc.sp) through the two held levels about
its transition. The DC sweep also gives each slice's common level at its
transition, and a transfer-function analysis there its differential source
resistance (bench/model_sources.sp), for the latch offsets of 8.9.

Three loads were tried against the whole-converter edge run of 8.3 at
slow_cold, -40 C (32 code centres, one conversion each, sign-off solver
settings, scratch runs on the code of commit c0f0364). The table below
gives the largest threshold difference and CPU time of each.

===================================================  ===========  ===========  ======
Load on each output pair                             threshold    gain         CPU
===================================================  ===========  ===========  ======
kf_latch without cross-coupled pair and SR latch     0.21 mV      1.4 %        196 s
input stage and equalizer                            0.53 mV      5.4 %        118 s
72 fF per input and equalizer                        0.88 mV      5.8 %        53 s
whole converter without encoder (6 conversions)                                58 s
===================================================  ===========  ===========  ======

The second load was kept. With a relative tolerance of 1e-3, a 100 ps step
limit and 200 ps moves of VIN it read within 0.09 mV of the sign-off's
settings in 49 CPU-s. The converter benches move VIN 1.0 ns after the clock
source edge, which leaves the ladder's slowest mode little time: held
levels 2 LSB apart read the middle thresholds up to 0.82 mV (T(13)) higher
at their first edge than at their second, and 1 LSB apart up to 0.44 mV
higher. The static run therefore moves VIN 0.45 ns after the clock source
edge and reads the second of two conversions at each level. The edge run of
8.3 carried the same memory. Against it the static part now lies 0.01 mV
to 1.11 mV lower (most at the lower interpolated slices) with gains within
-4.4 % and +2.7 %, and the agreement bench at slow_cold placed all 31
transistor transitions within 1/16 LSB of the model, 0.097 LSB against
0.1905 LSB with the edge run (signoff sim of the agreement bench at
slow_cold, on the code of commits 55293da and c0f0364; the edge run's
table had T(1), T(3), T(7), T(9), T(11), T(13) and T(15) one step low). At
typical every transition but T(31) lies within 1/16 LSB, and T(31) one step
high, 0.1569 LSB against 0.092 LSB with the edge run (signoff sim on commit
31c031a).

8.7 Apertures under the droop
-----------------------------

The static run continues with 18 droops, one a conversion, each falling at
50 mV/ns from 80 mV above its edge level, 1.6 ns before the latch clock
edge, with edge levels every 2 LSB from 65 mV below T(1). The latch input
of each slice at the edge of the two droops about its zero gives the edge
level at which it changes sign, and that level's distance from the slice's
threshold over the slew gives the slice's aperture as the array run sees
it. The slice fixture then runs T(16), T(17) and T(29) on five droops each,
bisected on the edge level by the latch's own decision, read from the
StrongARM outputs 0.9 ns after the edge. The difference from the array
run's aperture at that slice is added to every slice of its kind. VIN is
read over the half nanosecond before each edge and carried on to it,
because the latches kick it at the edge.

At slow_cold, -40 C (signoff sim of the model bench) the kinds'
corrections are -142 ps (direct), -126 ps (interpolated) and -122 ps
(top), so the decision lags the latch input at the edge by about 0.13 ns
under the droop. The runs do not separate the cause; the input stage's
delay from the latch inputs to the StrongARM pair is one candidate. The apertures average -488 ps (direct), -747 ps
(interpolated) and -541 ps (top), the largest step between neighbours is
278 ps and the latest slice is T(3) at -786 ps. At 125 C the corrections
are -250 ps, -128 ps and -155 ps, the apertures -574 ps, -708 ps and
-530 ps, and the largest step 204 ps. The apertures are measured from the
latch clock edge at the latch pins, which at slow_cold, -40 C rises 0.28 ns
after the clock source edge; a lag measured from the clock input is
larger by that delay. The early 4 mV bisection window missed the fixture's
transition at 125 C, so the window is 12 mV either side.

The fixture was run once more at seven other slices, each on five droops
about the level that the array run gives it, at slow_cold, -40 C (scratch
runs on the parameters of the model bench run of commit 7583772, 358 CPU-s
in all). The table below compares the model's aperture, array run plus
kind correction, with the one that the fixture's decisions give; the
fixture's last bracket is 15 ps wide.

===  ============  ===========  ===========  =============  ============
k    kind          array run    model        fixture        difference
===  ============  ===========  ===========  =============  ============
1    interpolated  -615.7 ps    -741.2 ps    -742.3 ps      1.1 ps
2    direct        -368.1 ps    -510.0 ps    -495.8 ps      -14.2 ps
8    direct        -365.4 ps    -507.3 ps    -507.7 ps      0.4 ps
9    interpolated  -655.6 ps    -781.0 ps    -781.5 ps      0.5 ps
24   direct        -327.8 ps    -469.7 ps    -482.9 ps      13.2 ps
30   top           -284.5 ps    -406.9 ps    -452.6 ps      45.7 ps
31   top           -451.0 ps    -573.3 ps    -573.1 ps      -0.2 ps
===  ============  ===========  ===========  =============  ============

T(30) is the one direct slice of the top kind, whose correction comes from
the interpolated T(29); its own correction, -168 ps, is close to the
direct kind's. With the direct kind's correction T(30) would lie 26 ps
from the fixture.

8.8 Latch deadline
------------------

The StrongARM is precharged when the latch clock falls, and a decision not
made by then leaves the SR latch on its previous bit, so the model's
t_available is the longest delay from the clock edge to the later SR output
of a decision that the SR latch still took. The latch run of 8.9 bisects
all 31 latches to within 2 uV of their balance (15 steps, the first a
lead-in from the operating point), reading each decision from the
StrongARM outputs 0.1 ns before the latch clock falls and moving the
sources 0.3 ns after it. A decision that chose the bit that its SR latch
did not hold is a test of the deadline, taken where the SR latch holds
that bit at the end of the period. The CLKD edge that takes THERM, less
the slow library's setup, bounds t_available where it comes first. The
decision-delay law is fitted over every taken test of the 31 latches with
the overdrive at the latch input, and the model applies it to each slice's
overdrive times its gain. The table below gives the figures of the model
bench at slow_cold (signoff sim of the model bench on commit 465e7cd).

===================================  ===========  ===========
Figure                               -40 C        125 C
===================================  ===========  ===========
tests, lost                          257, 17      115, 66
longest delay taken                  1.483 ns     1.433 ns
CLKD edge less setup                 2.469 ns     2.471 ns
t0 at 6.25 mV at the latch input     0.790 ns     0.794 ns
tau                                  47.9 ps      87.4 ps
largest overdrive of a lost test     53.6 uV      36.1 uV
smallest overdrive the law resolves  0.003 uV     4.2 uV
unresolved over the sine             0            1
===================================  ===========  ===========

The law resolves far smaller overdrives than the run lost, so the model's
count of unresolved decisions is a lower bound: below about 0.1 mV the
simulated delays no longer follow a logarithm and spread from 1.0 ns to
beyond the deadline, set by what the previous steps left in the inputs and
in the latch. With a relative tolerance of 1e-3 the run took its latest
decision 0.09 ns later, so the deadline run keeps the sign-off's settings.

Four searches failed before this one. A fixture run of T(29) that asked
the SR latch for the other bit at each conversion and moved VIN 1.0 ns
before the edge found a boundary set by the previous level, where the
delays stayed below 0.9 ns for one polarity (scratch run at slow_cold,
-40 C). A latch run that first set every latch 8 mV, -4 mV, 2 mV and so on
from zero flipped every later decision and lost none, with delays below
1.17 ns (signoff sim at -40 C, which stopped at its deadline check). A run
that read the decisions 0.9 ns after the edge found the deadline at -40 C
(1.404 ns, 28 lost) but not at 125 C, where those reads came before slow
decisions had resolved: 31 tests, none lost, and 0.811 ns as a lower bound
gave 1963 unresolved decisions (commit 07d65e8). With the later read alone
the 125 C run still made 31 tests and lost none, because the first step,
taken from the operating point, decided low at zero input, and every later
step then decided high down to 2 uV; the lead-in step removed it
(commit 7583772 against dffa198).

The planted encoder clock fault still moves the figure: on a patched copy
of commit 2d6e806 the CLKD edge less the setup comes 1.1325 ns after the
sampling edge, before the latch deadline (1.468 ns in that run), so
t_available falls from 1.404 ns to 1.1325 ns and the model leaves 2
decisions unresolved over the sine at slow_cold, -40 C, against none
(signoff sim of the model bench at slow_cold, -40 C).

8.9 Latch offsets behind their sources
--------------------------------------

Each latch input is driven through half its pair's differential source
resistance at the array (2.6 kohm to 20.5 kohm at slow_cold, -40 C) from a
source at its common level at its transition (0.804 V to 0.952 V), with the
converter's supplies and clock buffer driving all 31 latches at their
pins. One transient bisects all 31 at once: the run stops after each
decision, moves every latch's sources to the middle of its bracket and
resumes, so the inputs settle through their resistance as the array outputs
do after the equalizer lets them go. The offset is read as the latch input
at the clock edge at the middle of the last bracket, through the line that
the steps' sources and edge readings follow, and the model refers it to
VIN through the slice's gain at the edge. Six steps leave 0.5 mV of the
+-16 mV window. For offsets alone the run takes a relative tolerance of
1e-3, which gave the same offsets within 8 uV.

The project row mismatch_dnl_converter holds the model's endpoint DNL with
these offsets at 0.75 LSB over 30 fixed seeds at typical. It misses:
0.267 LSB to 0.900 LSB, over the limit at sample 17 (0.900 LSB) and sample
21 (0.772 LSB), against 0.137 LSB to 0.310 LSB for the array alone, with
each latch's share of its threshold 1.00 mV to 2.16 mV sigma over the 31
slices of a sample (signoff sim of the model_mismatch bench at typical, 30
samples, on commit dffa198). The run took 2615 CPU-s, 75 CPU-s to 99 CPU-s
of block runs a sample on the shared machine (60 CPU-s to 63 CPU-s in a
two-sample run before it), against about 70 CPU-s a sample for the earlier
bench, which had no run at the clock edge. The table below gives every
sample's figure.

======  ==========  ==========  ======  ==========  ==========
sample  converter   array       sample  converter   array
======  ==========  ==========  ======  ==========  ==========
1       0.3838      0.1630      16      0.4392      0.1900
2       0.3964      0.1882      17      0.9004      0.2433
3       0.4265      0.3099      18      0.2672      0.1663
4       0.4628      0.1684      19      0.3814      0.1797
5       0.3871      0.2916      20      0.3634      0.1551
6       0.3650      0.2110      21      0.7720      0.2102
7       0.3114      0.1647      22      0.3710      0.2085
8       0.6517      0.2498      23      0.5308      0.1552
9       0.4629      0.2135      24      0.3889      0.1706
10      0.4726      0.1915      25      0.3918      0.2415
11      0.6286      0.2167      26      0.4880      0.1370
12      0.5143      0.2535      27      0.4732      0.1890
13      0.5148      0.2047      28      0.4596      0.1729
14      0.4990      0.2122      29      0.5242      0.2665
15      0.5302      0.1717      30      0.3994      0.2099
======  ==========  ==========  ======  ==========  ==========

DNL figures are in LSB, the converter's from the model with each latch's
offset over its slice's gain at the clock edge, the array's from the DC
transitions alone.

8.10 ngspice control traps
--------------------------

The new decks met four traps, each fixed in the deck:

- A .csparam is not a netlist parameter: the latch run's sources printed
  'Undefined parameter [common1]'. The caller now writes a .param and a
  .csparam for each.
- A loop index does not substitute into a subcircuit node name:
  v(xl$&k.outp) gives '&k.outp: no such variable', and v(${cell}.outp)
  fails inside let. A string variable in braces, v({$cell}.outp), works.
- A run stopped by 'stop when' stops again at once on resume unless the
  breakpoint is cleared with 'delete all' first.
- The vector that tf leaves has parentheses and a comma in its name and is
  read quoted, "output_impedance_at_v(op1,on1)".

8.11 CPU time of the model's runs
---------------------------------

The table below gives the CPU time of each block run of the model bench
(signoff sim of the model bench at slow_cold on commit 465e7cd, booked per
deck by keaflash/decks.py; the machine was shared with other sign-off runs,
which moved single figures by up to a third between repeats).

=====================  ===========  ===========
Block run              -40 C        125 C
=====================  ===========  ===========
model_dc               2.1 s        1.4 s
model_sources          7.2 s        2.3 s
latch_offsets (15)     130.2 s      100.2 s
model_noise            22.3 s       14.7 s
model_static           56.5 s       54.5 s
model_slice, 3 runs    122.0 s      123.6 s
all blocks             340.3 s      296.7 s
=====================  ===========  ===========

The whole model bench took 346.0 CPU-s at -40 C and 302.4 CPU-s at 125 C,
against 773 CPU-s with the edge run (signoff sim on commit c0f0364's code
at -40 C), but above the 4 CPU-minutes that the bench was given. The static
part as the agreement bench runs it (six bisection steps at a relative
tolerance of 1e-3) took 71.8 CPU-s at slow_cold, 62.4 CPU-s at typical and
53.7 CPU-s at fast_hot, within its 2 CPU-minutes.

9 Encoder valid and flow
========================

9.1 First conversion after reset left out by the ramp
-----------------------------------------------------

With the valid output in place, the ramp post script counts codes from the
CLKD edge at which valid rises and checks that it is the second edge after
release. That edge holds the conversion sampled just before the first edge
after release, which the old script skipped, so the ramp now counts 129
conversions instead of 128 (signoff sim of the ramp at typical, 32 codes,
no bad step).

9.2 Two Liberty versions
------------------------

The platform folder of the flow holds version 0.1.3 of the standard-cell
Liberty, the kit under PDK_ROOT version 0.1.4, and their tables differ.
flow/config.mk takes the kit's slow and fast files. With THERM's input
delays at 0.665 ns (largest delay_clkd_ns of the decision bench at
slow_cold, T(29), 125 C) and 0.120 ns (earliest_ns of the therm_delay
bench at fast_hot, -40 C), the worst setup path is the release of rst_n,
and hold repair puts a delay cell on rst_n at the fast corner, because its
earliest input delay is 0.

9.3 Valid on the SR latches' power-up word
------------------------------------------

Valid rose at the second CLKD edge after release, on the assumption that
the clock had run before the release. When CLK starts only after rst_n is
released, as clock gating does, the first CLKD edge takes THERM as the SR
latches came up, and valid flagged that word at the next edge. In the
start-up run of 9.5 every SR latch sits between states until VDDA reaches
about 0.6 V and then holds Q low, so that word reads as code 0, the deepest
droop. The first edge after release now loads zeros into the input
register, the second loads the conversion sampled at the first, and valid
rises at the third. The code still follows its sampling edge by two CLKD
edges, and it is 0 while valid is low. The encoder cannot see the bias, so
rst_n must be held low for the start-up time of 9.5 after VDDA, IBIAS and
the references are up, and while CLK is stopped, because a stopped clock
leaves valid high on a frozen code.

The 31 AND gates and the extra flip-flop take the routed encoder from 249
to 281 cells and from 4051.6 to 4378.2 um2 (`make flow` on commit
8de145b, and on commit c0f0364 in a scratch clone). The worst setup path
is still the release of rst_n, with 0.618 ns of slack against 0.528 ns
before, and the worst hold slack is 0.125 ns against 0.123 ns. The ramp
counts 128 conversions instead of the 129 of 9.1, because the conversion
sampled before the first edge after release is no longer taken, with 32
codes, no bad step and 6.459 mW (signoff sim of the ramp at typical on
commit 9092646, 1852 CPU-s).

9.4 Reset test passed with the clock running through reset
----------------------------------------------------------

The reset test of 1.4 ran CLK through every reset and drove a model word
before each release, so an encoder that flags the SR latches' power-up
word passed it. The test now starts CLK after the release in three of its
six resets (stopped low twice, stopped high once, where the first change is
a falling edge) and holds THERM unknown until the first rising edge after
the release in four. Its latches give a model word half a nanosecond after
each rising edge, and valid and the code are compared with the model at
every sample, the code with 0 while valid is low. On the encoder of commit
c0f0364 (scratch copy, not kept) the test counts 200 unknown bits and 60
wrong samples; on an encoder that only moves valid to the third edge and
still loads the first word, 200 and 60 as well. The present encoder gives
0 and 0 (`make encoder-reset` on commit 8de145b), and encoder_tb finds no
mismatch in 3949 vectors with the latency unchanged.

9.5 Start-up time unknown
-------------------------

Every analog bench started from an operating point with IBIAS on, so
nothing showed how long the thresholds take to reach their place after
power-up, and the datasheet could not say how long rst_n must be held. The
start-up bench (bench/startup.sp, `make startup`) runs the whole converter
on the extracted array with the encoder in d_cosim from zero supplies, with
the clock running from the start. VDDA, the references and IBIAS come
through the same source impedances as in the other converter benches, and
VIN is held at the centre of one code a run. At every sampling edge the
post script reads the latch inputs of the slices whose nominal thresholds
lie within 1.5 LSB of VIN and refers each to VIN through its gain at the
sampling edge, which two quarter-LSB steps of VIN at the end of the run
give. The start-up time runs from the instant the last source reaches its
final value to the first sampling edge from which every such threshold
stays within 0.1 LSB (1.25 mV) of its final place. The final place is the
value at the last edge of the hold, and the run fails unless the last ten
edges agree with it to a tenth of that. NBIAS counts as settled within
1 mV, and the taps within 0.1 LSB, both read at the sampling edges.

Two orders were run at slow_cold. In the first, VDDA, the references and
IBIAS rise together over 100 ns. In the second, IBIAS stays at zero until
VDDA and the references are up and then rises in one period (2.5 ns), so
that all of NBIAS's charge falls after the supplies are up. NBIAS is the
slowest node, so this order is expected to be the worst of any order and
edge rate. Other orders were not run. Each figure is a sampling edge, so
the figures move in steps of one period. The table gives the runs at
-40 C (`make startup`, signoff sim of the start-up bench at slow_cold, on
commit 9092646).

.. list-table::
   :header-rows: 1

   * - VIN code
     - Slices
     - Together: thresholds, taps
     - IBIAS last: thresholds, NBIAS, taps
     - Idle VDDA current
   * - 1
     - T(1) to T(3)
     - 3.3 ns, 5.8 ns
     - 18.3 ns (T(3)), 20.8 ns, 13.3 ns
     - 4.42 mA
   * - 8
     - T(7) to T(10)
     - 5.8 ns, 5.8 ns
     - 15.8 ns (T(10)), 20.8 ns, 13.3 ns
     - 4.46 mA
   * - 16
     - T(15) to T(18)
     - 5.8 ns, 5.8 ns
     - 15.8 ns (T(18)), 20.8 ns, 10.8 ns
     - 4.51 mA
   * - 23
     - T(22) to T(25)
     - 5.8 ns, 5.8 ns
     - 15.8 ns (T(25)), 20.8 ns, 8.3 ns
     - 4.58 mA
   * - 30
     - T(29) to T(31)
     - 3.3 ns, 5.8 ns
     - 15.8 ns (T(29)), 20.8 ns, 8.3 ns
     - 4.65 mA

At 125 C with IBIAS last the thresholds took 18.3 ns at codes 1, 16 and
30, NBIAS (0.333 V there, against 0.421 V at -40 C) 25.8 ns to 28.3 ns, and
the taps 5.8 ns to 10.8 ns (the third step of `make startup`, run as two
signoff sim runs on commit 9092646, code 16 and then codes 1 and 30). The
longest start-up is therefore 18.3 ns, and rst_n must be held low for at
least 20 ns after the last of VDDA, the references and IBIAS is up. In
every run the 14 codes after valid rose matched the held code. The runs
took 3962 CPU-s for the five with the sources together (about 790 s each),
4955 CPU-s for the five with IBIAS last and 2753 CPU-s for the three at
125 C (user time of each signoff sim from /usr/bin/time).

The waveforms of the runs read as follows.

- The clock buffer does not switch below a VDDA of about 0.55 V, and CLKL
  sits near half of VDDA until then. It gives one short pulse at 49.9 ns
  (VDDA 0.54 V) and full edges from 68.9 ns (VDDA 0.74 V).
- Every SR latch sits between states until VDDA reaches about 0.6 V (Q
  0.1 V and QB 0.3 V at a VDDA of 0.58 V), then holds Q low and QB high.
  The power-up word is therefore all zeros, code 0. The first CLKD edge
  above half of the 1.08 V supply (55.1 ns) finds every latch between
  states.
- From the first full CLKL edge the decisions follow the references as
  they rise: THERM is all ones at 70 ns in the code 16 run, while every
  tap is still below VIN, and falls to the held code as the taps pass it.
  At a VDDA of 0.75 V the SR latches are slow, and the CLKD edge at
  69.4 ns finds 13 of them still changing (code 16 run), as does the edge
  at 76.5 ns for one latch in the code 1 run. These are the edges that the
  post script counts between states with the sources together, all while
  the supplies still rise.
- With the sources together, NBIAS follows the 100 ns IBIAS edge to within
  1.5 mV (419.2 mV 1.7 ns before the end, 420.7 mV final), and the taps
  lag the references through the ladder with a time constant of about
  1.5 ns (9.2, 1.8 and 0.34 mV at the first three edges after the end).
  The ladder sets the start-up time in this order.
- With VDDA up and no IBIAS, the preamplifier outputs sit at VDDA, and
  every latch input lies within a millivolt of zero (-0.5 mV to 0.9 mV in
  the code 16 run), so THERM carries words that have nothing to do with
  VIN, all zeros, all ones or a mix. At one CLKD edge of the code 23 run
  (93.5 ns) the SR latch of T(16) sat at 0.47 and 0.50 of VDDA with
  0.21 mV at its input, and so did T(26) at 91.0 ns in the code 30 run.
  The input register is held clear by rst_n then, and after the release
  the first edge loads zeros (9.3), so such a level never enters the
  pipeline.
- The bench's 1 Mohm holds NBIAS at 0.17 V before IBIAS arrives. After the
  2.5 ns edge, NBIAS reaches half of its final value at 102.0 ns (inside
  the edge), 90 % at 109.0 ns and 99 % at 115.9 ns (code 16 run). It
  charges faster than 4 pF at 50 uA would, because most of its swing lies
  below the tails' threshold, where their gate capacitance is small. As
  the tails come on, the input pairs move the taps by up to 1.8 mV (code 8
  run).
- The idle current, averaged over the last ten periods of the hold, is
  4.42 mA to 4.65 mA from VDDA at -40 C and 4.45 mA to 4.65 mA at 125 C,
  with 228 uA through the ladder. With VDDA up and no IBIAS it is 2.38 mA.
- NBIAS settles at 0.421 V at -40 C, and the tails of P0, P8 and P16 sit
  at 0.25 V, 0.34 V and 0.52 V (code 8 run). The StrongARM nodes of
  T(16) swing up to 134 mV above VDDA and 30 mV below VSSA at the clock
  edges, and CLKD from -0.11 V to 1.215 V at a VDDA of 1.078 V (code 8
  run). The CLKD overshoot was not looked into. No run logged a transient
  operating point, a time-step failure or an ngspice warning.

9.6 Settling slice left out of its own start-up figure
------------------------------------------------------

The first post script of 9.5 took the slices whose measured threshold lay
within reach of VIN and whose gains for the steps up and down agreed. A
unit test with one slow slice showed that a slice still settling during
the steps fails the gain check and was dropped, which hides the slowest
slice. The slices are now chosen by their nominal threshold, and a chosen
slice whose gains disagree fails the run.

9.7 Bench parameters that the sign-off could not see
----------------------------------------------------

signoff sim refused the first start-up sweep, because the parameter code
set by --at appeared in the deck only inside expressions and never as
{code}. The deck now passes each swept parameter to its control section
with .csparam and echoes them in the log.

10 CI beyond its 30-minute aim
==============================

Run A (`signoff run signoff/keaflash.toml --release` on eight cores, see
the datasheet) took 52 min 28 s of wall time and 349 CPU-minutes, of which
the spec check took 2743 s and the faults 405 s, against 29 min 31 s and
216 CPU-minutes for the CI of commit bed4dbc. The sign-off starts the runs
in the order of the rows, and the agreement rows come late, so the three
agreement runs began 18 to 20 minutes in and took 23 to 26 minutes each,
beside the ramp, settle and stress runs. The agreement staircase already
runs as two windows side by side, and the model's block runs beside its
whole-converter run, which took the agreement from about 35 to about 25
minutes of wall time each. The CPU time, 349 minutes, still puts eight
cores past 43 minutes, so the aim is not met. Each agreement run costs
about one 128-conversion ramp plus the model's static part, and each model
run about 10 CPU-minutes, most of it in the whole-converter run of 8.3.

Two cheaper solver settings were tried on the first 60 ns of the ramp deck
at typical (scratch runs, not kept): the KLU solver took 214 s against
244 s, and a 100 ps step limit 227 s. Neither saves enough to meet the aim,
and neither was checked against the codes and power of the present
settings, so both were left out.

10.1 Baseline CPU of each bench
-------------------------------

The trials of 10.1 to 10.5 ran one bench at a time with `signoff sim` (for
example `signoff sim signoff/keaflash.toml kickback --corner typical
--samples 0 -j 1`) in copies of the tree, each with one setting changed
(scratch trees, not kept). At most three runs went at once, beside other
work on the eight-core machine. Each run was timed by /usr/bin/time, and
its CPU time is the user plus system time of the command and its children.
The load is the one-minute load average when the run ended. A figure is
named by its trial run, tree and run name (trial run lev5/kick_typ). The
trees are listed below, each with the commit whose files it matches apart
from its change. Commit b59705d changes only the build and CI scripts of
commit c0f0364, so its benches and circuits are those of c0f0364.

==========  =======  ===================================================================
Tree        Commit   Change
==========  =======  ===================================================================
base        c0f0364  none (method=gear reltol=1e-4)
exp         c0f0364  probe decks of 10.3 and 10.4 added
gear3       b59705d  reltol=1e-3 in both configurations, as in commit f703d18
trap3       b59705d  method=trap reltol=1e-3 in both configurations
v2o_g4      b59705d  offset and decision searches in one transient, Q at the last check
v2o_g3      b59705d  as v2o_g4, at reltol=1e-3
v2o_g4_20p  b59705d  as v2o_g4, 20 ps step limit in the offset search
v2o_g3x     b59705d  as v2o_g3, offset deck replaced by a probe at constant VIN
v2n_g3      b59705d  as v2o_g3, with the fixture of commit b0511eb
f_o_g4      f7baad6  reltol=1e-4
f_o_g3      f7baad6  none
f_n_g3      b0511eb  none
f_n_tm200   b0511eb  200 ps step limit in the offset search
f_n_tmlte   b0511eb  1 ns step limit in the offset search
lev5c       b59705d  reltol=1e-3, step limits of 10.5
lev5        b59705d  as lev5c, KLU solver in kickback, ramp, settle, stress, therm_delay
lev5b       b59705d  as lev5, 100 ps step limit in the ramp
g3klu       b59705d  reltol=1e-3, KLU solver in settle, as in commit 66ffdd8
==========  =======  ===================================================================

The fixture of the f_o trees is that of commit c0f0364, and that of the v2n
and f_n trees that of commit b0511eb (bench/slice.inc compared between the
trees and in the decks of the runs). The table below gives the CPU time of
the first fourteen runs of the base tree, one run of each bench at one
corner.

===========  =====================  ========  ====
Bench        Corner                 CPU       Load
===========  =====================  ========  ====
offset       typical, 30 samples    2915.4 s  6.02
offset       slow_cold, 30 samples  3071.3 s  5.61
ramp         typical                1721.6 s  6.09
settle       typical                733.2 s   6.03
stress       fast_hot, -40 C        583.2 s   5.54
stress       fast_hot, 125 C        522.6 s   5.58
kickback     typical                255.7 s   6.17
decision     slow_cold, -40 C       168.9 s   5.49
decision     slow_cold, 125 C       148.3 s   5.49
therm_delay  fast_hot, -40 C        138.0 s   5.35
therm_delay  fast_hot, 125 C        115.1 s   5.38
headroom     slow_cold              28.6 s    5.26
thresholds   typical                14.9 s    5.39
cin          typical                3.4 s     5.53
===========  =====================  ========  ====

An offset sample took 97 CPU-s at typical and 102 CPU-s at slow_cold. The
machine was shared throughout, and CPU figures of like runs spread widely.
Repeats of one deck differed by up to 13 % (lev5/stress_fh_m40 and
lev5/stress_fh_m40b, 259.3 s and 226.7 s), and two offset runs whose decks
made the same decisions at every seed by 28 % (v2o_g3/offset_typ and
f_o_g3/offset_typ, 868.4 s and 1107.6 s). A CPU difference of less than
about a third between two trials is therefore not a finding.

Every settle and kickback run of the trials exited with status 1. Their
logs are complete, and the status is the verdict of the rows settle,
droop_decisions (slow_cold) and tap_kickback, which miss their limits and
are pending (5.5 and 5.6). These runs need no fix.

10.2 Sign-off solver at reltol 1e-3
-----------------------------------

The sign-off ran every bench at method=gear reltol=1e-4. Commit f703d18
sets reltol=1e-3 in the [spice] options of both configurations. A solver
setting is kept only where every figure of every bench stays within a tenth
of its distance to its limit at each corner run. For a row that misses its
limit the distance is the amount by which it misses, and a count with a
limit of 0 (codes, bad steps, wrong bits) must stay the same. The table
below gives the figures at 1e-4 (base tree) and at 1e-3 (gear3 tree), with
the CPU time of each run. The offset bench was compared on the
one-transient deck of 10.3, where its figures are given.

=============================  =======================  ===========  =================  =========  ========  ========
Bench, figure                  Corner                   reltol 1e-4  reltol 1e-3        Tenth      CPU 1e-4  CPU 1e-3
=============================  =======================  ===========  =================  =========  ========  ========
ramp, codes, bad steps         typical                  32, 0        32, 0              0, 0       1721.6 s  881.9 s
ramp, power                    typical                  6.459 mW     6.454 mW           0.754 mW   same run  same run
ramp, codes, bad steps         slow_cold                not run      32, 0              0, 0       not run   985.2 s
ramp, codes, bad steps         fast_hot                 not run      32, 0              0, 0       not run   858.6 s
decision                       slow_cold, -40 C         0.6689 ns    0.6688 ns          33.1 ps    168.9 s   161.0 s
decision                       slow_cold, 125 C         0.8350 ns    0.8351 ns          16.5 ps    148.3 s   147.5 s
stress_terminal                fast_hot, -40 C          1.5295 V     1.5295 V           7.1 mV     583.2 s   478.4 s
stress_rail                    fast_hot, -40 C          216.70 mV    216.70 mV          8.3 mV     same run  same run
stress_terminal                fast_hot, 125 C          1.5049 V     1.5049 V           9.5 mV     522.6 s   512.6 s
stress_rail                    fast_hot, 125 C          198.96 mV    198.96 mV          10.1 mV    same run  same run
therm_hold                     fast_hot, -40 C          0.1200 ns    0.1197 ns          12.0 ps    138.0 s   90.6 s
therm_hold                     fast_hot, 125 C          0.1702 ns    0.1698 ns          17.0 ps    115.1 s   93.8 s
therm_hold                     typical, -40 C, 125 C    not run      0.1669, 0.2190 ns             not run   285.0 s
therm_hold                     slow_cold, -40 C, 125 C  not run      0.2636, 0.3139 ns             not run   271.5 s
tap_kickback                   typical                  1.3441 mV    1.3362 mV          0.072 mV   255.7 s   211.6 s
tap_kickback                   slow_cold                1.1591 mV    1.1606 mV          0.053 mV   241.0 s   229.7 s
tap_kickback                   fast_hot                 1.3275 mV    1.2995 mV          0.070 mV   264.6 s   213.9 s
settle                         typical                  1.2622 ns    1.2618 ns          1.2 ps     733.2 s   404.1 s
settle                         slow_cold                1.2630 ns    1.2631 ns          1.3 ps     695.2 s   425.2 s
settle                         fast_hot                 1.2614 ns    1.2612 ns          1.1 ps     673.4 s   424.5 s
dnl, inl, worst of 45 points   five corners             0.1227 LSB   0.1227 LSB         0.038 LSB  85.9 s    85.5 s
threshold_error, worst         five corners             4.6193 mV    4.6191 mV          0.163 mV   same run  same run
dnl_mismatch, worst            typical, slow_cold       0.3099 LSB   0.3099 LSB         0.044 LSB  165.3 s   142.5 s
tail_headroom, worst           five corners             74.23 mV     74.23 mV           7.4 mV     180.8 s   128.0 s
pair_headroom, worst           five corners             22.67 mV     22.67 mV           2.3 mV     same run  same run
cin                            typical                  0.8583 pF    0.8583 pF          0.014 pF   3.4 s     4.0 s
array_dnl, worst of 27 points  three corners            0.1216 LSB   0.1216 LSB         0.038 LSB  457.1 s   354.2 s
=============================  =======================  ===========  =================  =========  ========  ========

The runs are ramp_typ, ramp_sc, ramp_fh, dec_sc_m40, dec_sc_125,
stress_fh_m40, stress_fh_125, therm_fh_m40, therm_fh_125, therm_typ,
therm_sc, kick_typ, kick_sc, kick_fh, settle_typ, settle_sc, settle_fh,
thr_all, thr_mm, head_all, cin_typ and arr_thr of the base and gear3 trees.
The worst figures are taken over the points of the run (thr_all, thr_mm and
head_all at typical, slow_cold, fast_hot, cross_fast and cross_slow,
arr_thr in the array configuration). step_decisions was 0 and
droop_decisions 0, 3 and 0 bits (typical, slow_cold, fast_hot) in every
run. Every figure stays inside its tenth. The largest move against its
allowance is tap_kickback at fast_hot, 0.028 mV of 0.070 mV, and settle at
typical, 0.4 ps of 1.2 ps. The thresholds, headroom and cin benches moved
no point by more than 0.0002 mV (threshold_error) or 0.001 mV
(pair_headroom), and dnl, inl, dnl_mismatch and cin not in any printed
digit. The array configuration gave every array_dnl point the same to four
decimals, so it takes reltol=1e-3 as well. The ramp at typical took 51 % of
its CPU time.

Trap integration at reltol=1e-3 (tree trap3) gave the ramp at typical 32
codes, no bad step and 6.462 mW in 789.3 CPU-s (trap3/ramp_typ), and settle
at slow_cold 1.2621 ns with 3 wrong bits in 399.5 CPU-s (trap3/settle_sc),
both inside their tenths. It was run on these two benches alone and taken
no further, so the sign-off stays with gear integration.

A deck can still keep a tighter setting of its own. The cin deck with its
own `.options method=trap reltol=1e-2`, run under the global gear
reltol=1e-3 (trial run gear3/exp_opt, not timed), printed trapezoidal
integration and a relative tolerance of 0.01 in its option listing, so a
deck's .options line overrides the configuration. The latch deadline run of
8.8 keeps reltol=1e-4 this way.

10.3 Offset and decision searches in one transient
--------------------------------------------------

The offset bench restarted from the operating point at each of six
bisection steps, with two or three conversions a step (6.5). Since commit
f7baad6 the offset and decision benches bisect in one transient. The first
conversion after the operating point is not judged, and every later
conversion is one step. A breakpoint (stop when) halts the run at each
check, the deck reads the StrongARM outputs of the measured slice, and once
they are half a swing apart the step is decided, VIN is moved by alter and
the run resumes. The checks lie 0.3 ns, 0.55 ns, 0.8 ns and 1.05 ns after
the clock edge at the latch pins, and a step still open then is decided by
the sign of the outputs at 1.15 ns, just before the reset edge. Q is not
read, because an SR latch whose StrongARM has not resolved by the reset
edge keeps the last decision. The offset search takes nine steps over 16 mV
either side of the nominal place, the decision search eight over 8 mV, and
both end on 0.0625 mV. The offset transient is 27.8 ns long and the
decision search 25.3 ns, both with a 100 ps step limit. Of the 270 steps of
a 30-sample offset run, 114, 139, 15 and 2 were decided at 0.55 ns, 0.8 ns,
1.05 ns and 1.15 ns at typical, and 59, 94, 98 and 19 at slow_cold
(f_o_g3/offset_typ and f_o_g3/offset_sc). None was decided at 0.3 ns.

ngspice 45 takes a source value altered at a breakpoint when the run
resumes. A one-transient search of ten steps that read Q after each reset
edge (trial run exp/off1_typ, T(29), typical, nominal devices) made the
same ten decisions as the restarted search of ten steps (exp/ref_typical)
and gave the same offset, -0.7523 mV, in 62.5 CPU-s against 212.8 CPU-s.

The slice remembers its last decision in the latch input stage (5.5, and T3
of the third design review). The probe deck exp_memory held VIN at 1.00725
V, 1 mV above the nominal place of T(29), started it 8 mV above or below,
and moved it back with a 20 ps edge at one of four instants after a
sampling edge. The table below gives what was left of the move in the input
stage's output (DP - DN of the T(29) latch) at the next sampling edge, as a
share of the move (trial runs exp/memory_typ and exp/memory_sc, nominal
devices, 316.8 CPU-s and 435.0 CPU-s). The move is the change of the latch
input at the edge before it times the input stage's gain at rest, 3.90 at
typical and 4.83 at slow_cold.

====================  ===================  ===================  =====================  =====================
Move, after the edge  typical, from above  typical, from below  slow_cold, from above  slow_cold, from below
====================  ===================  ===================  =====================  =====================
0.27 ns, 0.17 ns      1.8 %                0.7 %                3.7 %                  3.5 %
0.67 ns, 0.57 ns      2.5 %                1.3 %                4.9 %                  4.8 %
1.22 ns, 1.12 ns      5.8 %                4.6 %                8.3 %                  8.1 %
1.42 ns, 1.32 ns      16.3 %               15.3 %               14.2 %                 14.0 %
====================  ===================  ===================  =====================  =====================

The two times of each row are the instant after the sampling edge at
typical and at slow_cold (5.80 ns, 6.20 ns, 6.75 ns and 6.95 ns in both
runs), and the last row lies after the reset edge. At the sampling edge
after that, at most 0.22 % of the move was left at typical and 0.40 % at
slow_cold. A move before the reset edge (first three rows) leaves 0.7 % to
5.8 % of itself at the next edge at typical and 3.5 % to 8.3 % at
slow_cold, against 14 % to 16 % for a move after it. The offset deck's
figure of about 2 % is the typical one for the earliest moves. The bench
moves VIN as soon as a step is decided, 0.55 ns to 1.15 ns after the edge
in the 30-sample runs, so the residue can turn a decision only for a
threshold that close to the new level. A late decision means that the
threshold lies close to the old level, where the late move cannot turn the
next one.

A probe held VIN at four levels 0.1 mV apart (1.0052 V to 1.0055 V) for six
conversions and read Q 50 ps before each rising edge of the clock source
(trial run v2o_g3x/const_sc, slow_cold, seven samples, 657.5 CPU-s). In
sample 7, whose threshold lay among the levels, Q read 1, 0, 1, 0, 1, 0 at
1.0053 V and 1.0054 V. A slice without memory would repeat one decision at
a constant input, so each decision is carried into the next. In samples 1,
5 and 7 the first conversion read 1 at a level where every later one read
0, which agrees with leaving the first conversion unjudged. The run exited
with status 1 because the probe prints no offset, so the sign-off found the
row not measured. It needs no fix.

The table below gives the searches on nominal devices at T(29) (tree exp,
commit c0f0364, reltol=1e-4). The restarted ten-step search is the
reference.

=================================================  =====  ==============  ================  ===========  =============
Search                                             Steps  Offset typical  Offset slow_cold  CPU typical  CPU slow_cold
=================================================  =====  ==============  ================  ===========  =============
restarted, majority of Q (ref)                     10     -0.7523 mV      -0.7267 mV        212.8 s      190.9 s
one transient, Q after the reset edge (off1)       10     -0.7523 mV      not run           62.5 s       not run
one transient, StrongARM outputs, Q last (off2)    9      -0.7054 mV      -0.7423 mV        61.4 s       66.4 s
as off2, checks from the latch pins (off3), 20 ps  9      -0.7054 mV      -0.7423 mV        78.3 s       71.9 s
the same at a 50 ps step limit                     9      -0.7054 mV      -0.7423 mV        65.1 s       64.7 s
the same at a 100 ps step limit                    9      -0.7054 mV      -0.7423 mV        60.1 s       54.2 s
=================================================  =====  ==============  ================  ===========  =============

The runs are exp/ref_typical, exp/ref_slow_cold, exp/off1_typ,
exp/off2_typ, exp/off2_sc and exp/off3_20p_typical to
exp/off3_100p_slow_cold. The nine-step searches end 0.047 mV (typical) and
0.016 mV (slow_cold) from the reference, inside their last step. The three
step limits made the same nine decisions, and 100 ps took three quarters of
the CPU time of 20 ps. Over five seeds at typical a 20 ps limit made the
same decision at every step as 100 ps (v2o_g4_20p/off5_typ, 323.1 CPU-s,
against the first five seeds of v2o_g4/offset_typ). With the new fixture of
10.4, limits of 200 ps and 1 ns made the same decisions as 100 ps at five
seeds at typical and at four of five at slow_cold, where seed 3 ended one
step (0.0625 mV) apart (f_n_tm200 and f_n_tmlte against f_n_g3). They took
221.2 CPU-s and 242.9 CPU-s at typical and 265.8 CPU-s and 286.1 CPU-s at
slow_cold for five samples, against 43 CPU-s and 47 CPU-s a sample in
f_n_g3, so the search keeps 100 ps.

The first runs of exp_off2 (exp/off2_typical and exp/off2_slow_cold) exited
with status 1. The deck named the StrongARM outputs v(xl$&latch.outp),
which ngspice reads as the variable latch.outp ('&latch.outp: no such
variable', then 'no such vector as v(xl)'), the trap of 8.10. The deck now
writes v(xl{$&latch}.outp), and the repeats exp/off2_typ and exp/off2_sc
completed. A first exp/off2_sc and the first decision runs of the v2o_g4
and v2o_g3 trees also exited with status 1, but their repeats under the
same names overwrote the run folders, so their cause is not recorded.

The decks of the v2 trees read Q 1.6 ns after the edge for a step still
open at 1.05 ns. In v2o_g4/dec_sc_125 the step at 1.00375 V was still open
then, and Q read 0, the decision of the step before, while the StrongARM's
sign at 1.15 ns gave 1 in the same deck with the present last check
(f_o_g4/dec_sc_125). The searches ended 0.06 mV apart, and the decision
times were 0.8306 ns and 0.8320 ns. The present decks decide such a step on
the StrongARM's sign. In the 30-sample offset runs both readings made the
same decisions at every seed (v2o_g4 against f_o_g4, v2o_g3 against
f_o_g3).

The table below gives offset_sigma at T(29) from 30 samples, on the fixture
of commit c0f0364, against the old deck.

==================================  ======  ======  =========  =========  ===========  =============
Deck                                Run     reltol  typical    slow_cold  CPU typical  CPU slow_cold
==================================  ======  ======  =========  =========  ===========  =============
six restarted steps                 base    1e-4    2.1424 mV  1.8350 mV  2915.4 s     3071.3 s
one transient, Q at the last check  v2o_g4  1e-4    2.1923 mV  1.8487 mV  1801.6 s     1877.2 s
one transient, Q at the last check  v2o_g3  1e-3    2.1901 mV  1.8493 mV  868.4 s      881.9 s
one transient, commit f7baad6       f_o_g4  1e-4    2.1923 mV  1.8487 mV  1921.0 s     2159.7 s
one transient, commit f7baad6       f_o_g3  1e-3    2.1901 mV  1.8493 mV  1107.6 s     1045.8 s
==================================  ======  ======  =========  =========  ===========  =============

The runs are offset_typ and offset_sc of each tree. At reltol=1e-4 the
one-transient search gives 0.050 mV more than the old deck at typical and
0.014 mV more at slow_cold. At typical this is more than a tenth of the
offset row's margin at 2.14 mV (0.036 mV). Seed by seed the two decks
differ by 0.153 mV rms, at most 0.28 mV at typical (seed 3) and 0.41 mV at
slow_cold (seed 7), which matches the old deck's quantisation, since six
steps over 32 mV leave 0.5 mV (0.14 mV rms). At seeds 1 to 5 a restarted
ten-step search (trial run exp/ref5_typ, typical, 835.6 CPU-s) lies within
0.047 mV of the one-transient search and up to 0.23 mV from the old deck.
The nine-step figures are therefore the bench's figures, and the old ones
carry the old deck's quantisation. At reltol=1e-3 the one-transient search
moved six seeds at typical and three at slow_cold by one step, 0.0625 mV,
and the sigma by 0.0022 mV and 0.0006 mV, inside the tenths of 0.031 mV and
0.065 mV.

The table below gives the decision bench on the same decks (T(29),
slow_cold, nominal devices, runs dec_sc_m40 and dec_sc_125 of each tree),
against 0.6689 ns and 0.8350 ns from the old deck (10.2).

==================================  ======  ======  =========  =========  =========  =========
Deck                                Run     reltol  -40 C      125 C      CPU -40 C  CPU 125 C
==================================  ======  ======  =========  =========  =========  =========
one transient, Q at the last check  v2o_g4  1e-4    0.6688 ns  0.8306 ns  131.6 s    127.9 s
one transient, Q at the last check  v2o_g3  1e-3    0.6688 ns  0.8321 ns  83.5 s     70.7 s
one transient, commit f7baad6       f_o_g4  1e-4    0.6688 ns  0.8320 ns  89.2 s     98.5 s
one transient, commit f7baad6       f_o_g3  1e-3    0.6688 ns  0.8321 ns  62.3 s     93.2 s
==================================  ======  ======  =========  =========  =========  =========

Every figure lies inside its tenth of the old deck's (33.1 ps and 16.5 ps),
and reltol=1e-3 moved the present deck's figures by 0.1 ps and 0.2 ps.

10.4 Load latches with their StrongARM and equalizer
----------------------------------------------------

The slice fixture of 5.2 made 26 of its 31 latches load latches without the
cross-coupled pair, the input equalizer and the SR latch. The third design
review (T5) asks that they keep the equalizer, the main source of tap kick.
Since commit b0511eb bench/slice_fixture.py types each load latch from
cir/kf_latch.sp less the SR latch, whose four devices gated by OUTP and
OUTN stay as gate load, so a load latch has 29 devices against 19 before
and 33 in kf_latch. Its StrongARM decides and drives its equalizer as in
the converter. The table below gives the latch input of T(29) at the
sampling edges with three kinds of load latch (trial runs exp/fix_old,
exp/fix_nosr and exp/fix_full, typical, nominal devices, VIN held at
1.00725 V, 15.3 ns transient).

========================================  ========  ======================  =================  ======
Load latches                              Edge 1    Edges 4, 5, 6           DP - DN at edge 6  CPU
========================================  ========  ======================  =================  ======
without regeneration and equalizer (old)  7.943 mV  6.509, 6.508, 6.509 mV  25.418 mV          34.9 s
kf_latch less the SR latch (present)      7.942 mV  5.576, 5.568, 5.566 mV  21.265 mV          48.0 s
whole kf_latch                            7.940 mV  5.578, 5.571, 5.569 mV  21.273 mV          56.3 s
========================================  ========  ======================  =================  ======

Without the SR latch the latch input lies within 0.003 mV (0.05 %) of the
whole latches at 15 % less CPU time. The old fixture, whose load latches
had no equalizer to kick the array, gave 17 % more latch input than either.
The first edge, from the operating point, gives 7.94 mV with every fixture,
22 % above the later edges with the old load latches and 43 % above with
the present ones.

The table below gives the offset and decision figures of the two fixtures
on the decks of commit f7baad6 at reltol=1e-3 (trees f_o_g3 and f_n_g3,
offset 30 samples at T(29), decision at T(29) on nominal devices).

============  ================  ===========  ===============  ========  ===========
Figure        Corner            Old fixture  Present fixture  CPU old   CPU present
============  ================  ===========  ===============  ========  ===========
offset_sigma  typical           2.1901 mV    1.9098 mV        1107.6 s  1291.9 s
offset_sigma  slow_cold         1.8493 mV    1.5635 mV        1045.8 s  1412.9 s
decision      slow_cold, -40 C  0.6688 ns    0.6653 ns        62.3 s    108.9 s
decision      slow_cold, 125 C  0.8321 ns    0.8307 ns        93.2 s    98.0 s
============  ================  ===========  ===============  ========  ===========

The runs are offset_typ, offset_sc, dec_sc_m40 and dec_sc_125 of each tree.
With the decks of the v2 trees the offset runs gave 2.1901 mV and 1.8493 mV
with the old fixture (v2o_g3, 868.4 CPU-s and 881.9 CPU-s) and 1.9098 mV
and 1.5572 mV with the present one (v2n_g3, 1352.7 CPU-s and 1374.2 CPU-s),
and the decision at -40 C 0.6688 ns and 0.6653 ns (83.5 CPU-s and 109.3
CPU-s). The present fixture thus cost 17 % to 56 % more CPU on the offset
bench in these runs. On nominal devices the last steps of the decision
searches put the transition of T(29) about 0.7 mV (-40 C) and 0.6 mV (125
C) higher with the present fixture, and the mean offset of the 30 samples
moved from -0.955 mV to -0.363 mV at typical and from -0.740 mV to -0.337
mV at slow_cold.

The same seeds give unrelated offsets in the two fixtures (correlation 0.03
at typical and 0.18 at slow_cold over the 30 seeds, and seed 20 moves from
-2.16 mV to +5.03 mV at typical), so the two sets are different mismatch
draws, the load latches' added devices taking draws of their own. The fall
of the sigma, 0.28 mV at typical and 0.29 mV at slow_cold, is about the
standard error of a 30-sample sigma (about 13 %), so these runs do not
separate the fixture's effect on the sigma from the new draw. The figures
of the present fixture are the bench's new figures, taken without KLU
(10.5).

10.5 KLU solver and longer step limits
--------------------------------------

The stress, kickback, therm_delay and settle benches run transients of the
whole converter with short step limits. Commit cbfe1b6 gives the first
three the KLU solver and longer step limits (stress 5 ps instead of 2 ps,
kickback and therm_delay 20 ps instead of 10 ps), and commit 66ffdd8 gives
settle the KLU solver alone. KLU is set in each deck, because it breaks
.noise. The trials ran the step limits alone (tree lev5c) and with KLU
(lev5), and settle with KLU alone (g3klu) and with KLU and a 50 ps limit in
its case run (lev5), all at reltol=1e-3. Every log of a run with KLU names
it as the linear solver. The table below gives the figures, with the base
and gear3 runs as references.

===============  ================  =========  =========  =========  =========  ========
Figure           Corner            base       gear3      lev5c      lev5       Tenth
===============  ================  =========  =========  =========  =========  ========
stress_terminal  fast_hot, -40 C   1.5295 V   1.5295 V   1.5285 V   1.5285 V   7.1 mV
stress_rail      fast_hot, -40 C   216.70 mV  216.70 mV  215.70 mV  215.38 mV  8.3 mV
stress_terminal  fast_hot, 125 C   1.5049 V   1.5049 V   not run    1.5051 V   9.5 mV
stress_rail      fast_hot, 125 C   198.96 mV  198.96 mV  not run    199.06 mV  10.1 mV
tap_kickback     typical           1.3441 mV  1.3362 mV  1.3255 mV  1.3259 mV  0.072 mV
tap_kickback     slow_cold         1.1591 mV  1.1606 mV  not run    1.1565 mV  0.053 mV
tap_kickback     fast_hot          1.3275 mV  1.2995 mV  not run    1.2878 mV  0.070 mV
therm_hold       typical, -40 C    not run    0.1669 ns  not run    0.1671 ns  16.7 ps
therm_hold       typical, 125 C    not run    0.2190 ns  not run    0.2190 ns  21.9 ps
therm_hold       slow_cold, -40 C  not run    0.2636 ns  not run    0.2631 ns  26.4 ps
therm_hold       slow_cold, 125 C  not run    0.3139 ns  not run    0.3134 ns  31.4 ps
therm_hold       fast_hot, -40 C   0.1200 ns  0.1197 ns  0.1205 ns  0.1205 ns  12.0 ps
therm_hold       fast_hot, 125 C   0.1702 ns  0.1698 ns  not run    0.1694 ns  17.0 ps
===============  ================  =========  =========  =========  =========  ========

step_decisions was 0 in every run. The table below gives the CPU time of
the same runs, with a repeat in brackets.

============================  =======  =======  =======  =================
Run                           base     gear3    lev5c    lev5
============================  =======  =======  =======  =================
stress, fast_hot, -40 C       583.2 s  478.4 s  270.6 s  259.3 s (226.7 s)
stress, fast_hot, 125 C       522.6 s  512.6 s  not run  210.6 s
kickback, typical             255.7 s  211.6 s  162.2 s  139.5 s (127.7 s)
kickback, slow_cold           241.0 s  229.7 s  not run  143.0 s
kickback, fast_hot            264.6 s  213.9 s  not run  142.7 s
therm_delay, typical          not run  285.0 s  not run  189.0 s
therm_delay, slow_cold        not run  271.5 s  not run  174.4 s
therm_delay, fast_hot, -40 C  138.0 s  90.6 s   74.6 s   75.2 s
therm_delay, fast_hot, 125 C  115.1 s  93.8 s   not run  59.7 s
============================  =======  =======  =======  =================

The runs are stress_fh_m40 (repeat stress_fh_m40b), stress_fh_125, kick_typ
(repeat kick_typb), kick_sc, kick_fh, therm_typ, therm_sc, therm_fh_m40 and
therm_fh_125 of each tree. Every figure stays inside its tenth of the 1e-3
figure, and of the 1e-4 figure as well. With the 5 ps limit and KLU the
stress run took about half the CPU time of gear3 (stress_terminal 1.0 mV
and stress_rail 1.3 mV lower at fast_hot, -40 C), and its raw file fell
from 763 MB to 310 MB. The kickback and therm_delay runs took about two
thirds (tap_kickback 0.010 mV lower at typical, 0.040 mV lower than base at
fast_hot, every therm_hold within 0.8 ps of gear3). Most of the saving
comes from the step limits. KLU added little beside them in these benches
(lev5c against lev5, within the spread of 10.1).

The table below gives settle_ns of the settle bench (runs settle_typ,
settle_sc with its repeat settle_sc_b in brackets, and settle_fh of each
tree). droop_decisions was 0, 3 and 0 bits in every run.

==============  =========  =================  =================  ===========  ======
Corner          base       gear3              g3klu              lev5, 50 ps  Tenth
==============  =========  =================  =================  ===========  ======
typical         1.2622 ns  1.2618 ns          1.2618 ns          1.2618 ns    1.2 ps
slow_cold       1.2630 ns  1.2631 ns          1.2631 ns          1.2646 ns    1.3 ps
fast_hot        1.2614 ns  1.2612 ns          1.2611 ns          1.2612 ns    1.1 ps
CPU, typical    733.2 s    404.1 s            344.1 s            298.0 s
CPU, slow_cold  695.2 s    425.2 s (390.8 s)  314.5 s (314.1 s)  344.0 s
CPU, fast_hot   673.4 s    424.5 s            345.5 s            321.7 s
==============  =========  =================  =================  ===========  ======

The 50 ps limit in the case run moved settle_ns at slow_cold by 1.5 ps,
more than its tenth, so the settle bench keeps its 20 ps limit and takes
KLU alone. With KLU settle_ns stays within 0.1 ps of gear3 and 0.4 ps of
base, and the repeats at slow_cold, run side by side, took 314.1 CPU-s
against 390.8 CPU-s, a fifth less. Every run with KLU but lev5/kick_sc
logged a 'singular matrix' warning at the start of its operating point
(node xadc.xl29.xdp in g3klu/settle_sc, for example), before dynamic gmin
stepping found the point. The runs without KLU go through gmin stepping
too, without the warning, and the figures agree.

The ramp with KLU gave 32 codes, no bad step and 6.455 mW in 919.8 CPU-s
(lev5/ramp_typ), against 881.9 CPU-s without it (gear3/ramp_typ, loads 5.85
and 5.80). With a 100 ps step limit as well it gave 32 codes, no bad step
and 6.454 mW in 840.6 CPU-s at a load of 3.46 (lev5b/ramp_typ). Repeats of
both ramp runs side by side (gear3/ramp_typ_b and lev5/ramp_typ_b) did not
finish and record neither figures nor CPU time. These trials show no saving
from KLU in the ramp, and the ramp kept its 50 ps limit.

Every other transient deck without a noise analysis now sets the KLU solver
too (commit 659fbf8: agreement, decision, droop, latch_offsets,
model_slice, model_static, offset, ramp and startup). The ground is a
profile of a three-case droop deck at slow_cold, -40 C (ngspice 'rusage
all', scratch run, not kept). It took 74.3 CPU-s without KLU and 60.0 CPU-s
with it, with the same 1603 timepoints and 5529 iterations. The matrix
factor time fell from 11.0 s to 2.9 s while the device load time stayed
near 50 s, so the device evaluations of about 1120 PSP transistors set the
cost of a whole-converter conversion. The figures of 10.3 and 10.4 were
taken without KLU. The whole-bench figures with KLU are those of the
measurement in 10.6.

10.6 CPU of the sign-off, bench by bench
----------------------------------------

Each bench of signoff/keaflash.toml was run once at every corner of its
rows, as the sign-off runs it, with `/usr/bin/time signoff sim
signoff/keaflash.toml BENCH -j 1`, seven benches at a time on the eight
cores (run E, commit 659fbf8 with comment edits only). The load stayed
between 8 and 10 for the first 35 minutes and fell to 1 to 2 for the last
30, when only the ramp and offset runs were left. The table below gives
the user and system time of each bench.

==============  ===========================  ===========  ==========
Bench           Runs                         CPU          Wall
==============  ===========================  ===========  ==========
ramp            3 corners                    3021.6 s     3281.4 s
offset          30 samples at 2 corners      2983.1 s     3223.1 s
model_mismatch  30 samples at typical        2683.0 s     1648.4 s
agreement       3 corners                    2189.4 s     1394.7 s
settle          3 corners                    1423.1 s     1666.9 s
droop           slow_cold, -40 C and 125 C   1165.1 s     832.9 s
model           slow_cold, -40 C and 125 C   701.1 s      579.6 s
stress          fast_hot, -40 C and 125 C    554.7 s      634.7 s
kickback        3 corners                    507.9 s      525.6 s
therm_delay     5 runs                       366.5 s      406.6 s
decision        slow_cold, -40 C and 125 C   244.5 s      259.6 s
thresholds      45 points, 60 samples        213.3 s      220.5 s
headroom        47 points                    167.8 s      170.1 s
encoder_flow    one flow                     141.2 s      121.0 s
cin             typical                      4.4 s        4.2 s
encoder_tb      one run                      3.1 s        2.9 s
encoder_reset   one run                      1.3 s        1.1 s
all             17 benches                   16371.2 s    
==============  ===========================  ===========  ==========

The sum is 272.9 CPU-minutes. The load of run E raised it little: the
two-core CI of 10.7, on an otherwise idle machine, took 1040 s of wall
time on one core for the ramp at typical (1007 CPU-s a corner in run E)
and 68 CPU-s to 100 CPU-s of block runs for each mismatch sample (69 CPU-s
to 108 CPU-s here). Neither run reproduces the 60 CPU-s to 63 CPU-s a
sample of the two-sample run of 8.9.
Every figure of run E that a run without the KLU solver in its deck also
gave is the same to the digits printed: sinad_db 30.868 and 30.835 dB and
unresolved 0 and 1 (signoff sim of the model bench before commit
659fbf8), offset sigma 1.9098 mV and 1.5635 mV (f_n_g3, 10.4),
transition_error_lsb 0.1571, 0.097 and 0.0878 (agreement runs on commit
7da0b99), dnl_droop_lsb 0.842 and 0.7429 and mismatch_dnl_converter
0.9004 LSB (the CI of commit 7da0b99), and the ramp's 6.454 mW (gear3,
10.2). Under this load the runs do not resolve the CPU saving of KLU
itself.

The offset search then went from nine steps to seven. The votes of run E's
60 samples give the figure of a shorter search exactly, since a search of
n steps makes the same first n decisions in the same transient. The table
below gives the sigma of 30 samples at T(29) for each step count.

=====  ===========  ===========
Steps  typical      slow_cold
=====  ===========  ===========
5      1.8718 mV    1.5308 mV
6      1.9065 mV    1.5595 mV
7      1.9058 mV    1.5538 mV
8      1.9178 mV    1.5703 mV
9      1.9098 mV    1.5635 mV
=====  ===========  ===========

Seven steps move the figure by 0.004 mV and 0.010 mV, against tenths of
0.059 mV and 0.094 mV, and leave 0.25 mV of the window. Every sample saw
both outcomes within seven steps. A run of the seven-step deck at typical
with two samples gave the offsets that the nine-step votes predict,
-0.1338 mV and 1.8517 mV (signoff sim on commit de70d47). The search costs
eight conversions instead of ten.

A 100 ps step limit in the droop deck, instead of 20 ps, was tried and
left out. It took 1062 CPU-s against 1165 CPU-s for both temperatures, but
moved T(18) at -40 C and T(13) at 125 C by one case (0.78 mV), so
dnl_droop at 125 C fell from 0.743 LSB to 0.680 LSB, more than a tenth of
its distance to the limit (scratch worktree of commit 659fbf8, signoff sim
of the droop bench).

10.7 Two-core CI of commit de70d47
----------------------------------

The whole of .ci/run ran once on commit de70d47 in a fresh clone with an
empty HOME, held to two cores (`taskset -c 0,1 bash .ci/run`) on an
otherwise idle machine, where only documents were edited meanwhile. It
passed (exit 0): SIGNOFF OPEN for keaflash, with every failing row and
fault on the pending list, and SIGNOFF PASS for keaflash_array. The table
below gives its stages.

=====================================  ==========  ===========================
Stage                                  Wall        CPU of children
=====================================  ==========  ===========================
tools                                  0 s         0.2 s
build (encoder image, layout, Magic)   38 s        37.2 s
unit tests                             28 s        in make test
keaflash, spec check                   7364 s      in make test
keaflash, faults                       370 s       in make test
keaflash_array, all checks             225 s       in make test
make test in all                       7955 s      15704 s
all                                    7993 s      15741 s (262.4 minutes)
=====================================  ==========  ===========================

Both bounds of the budget are missed: 262.4 CPU-minutes against 180, and
133 min 13 s on two cores against the 120 minutes at which CI stops. The
CPU comes down from 396 CPU-minutes for the CI of commit c0f0364 on eight
cores and 307 for that of commit 7da0b99, while the droop, model_mismatch
and agreement benches were added. Four benches take 181 of the 273
CPU-minutes of run E: the three 128-conversion ramps, the 60 offset
samples (ten conversions each in run E, eight now), the 30 mismatch
samples and the three agreement staircases, whose conversions are what
their rows name. A whole-converter conversion costs 8 to 10 CPU-s, set by
the device evaluations of about 1120 PSP transistors (10.5). The slice
redesign of the next issue changes every one of these runs, and the
budget is carried there.

The CI of commit 7da0b99 failed (exit 2 after 2608 s on eight cores)
because the rows that this issue added and that miss, mismatch_dnl_converter,
model_unresolved and dnl_droop, and the fault clkbuf_encoder_phase were not
on the pending list, so the sign-off ended in SIGNOFF FAIL instead of OPEN.
Fix: each stands in signoff/pending with its figure and reason (commit
659fbf8), and run F ended in SIGNOFF OPEN.

The CPU time of one run moves with the machine's state. After run F, `make
typ` on a fresh clone with an empty HOME (virtual environment, layout,
extraction and the ramp at typical) took 772 CPU-s and 770 s of wall time
beside three other ngspice runs, with the same 32 codes, no bad step and
6.4544 mW, against about 1040 s for the same ramp inside run F. A ramp
deck with a 100 ps step limit instead of 50 ps gave 32 codes and no bad
step at the three corners and 6.4538 mW at typical, within a tenth of
every margin, in 2204 CPU-s for the three corners run side by side
(scratch worktree of commit de70d47). Run side by side under the same
load, at typical and slow_cold, the 50 ps deck took 1474 CPU-s and the
100 ps deck 1490 CPU-s, with the same codes, so the ramp's steps are set
by its tolerance and not by the limit, and the deck keeps 50 ps.

11 Converter under a fast droop
===============================

11.1 First droop run against the slow apertures
-----------------------------------------------

The droop bench (keaflash/droop.py, bench/droop.sp) lets VIN fall at
50 mV/ns through a sampling edge from a rest 80 mV above its level there,
one case every two conversions, and converts eight cases 1/16 LSB apart
about each of the model's code transitions under that droop. Its first run
took the model's parameters of a model bench run at slow_cold, -40 C (commit
c0f0364, one aperture a slice kind from the 5 mV/ns ramps) and ran T(1) to
T(3) and T(16) to T(19) (scratch run of the bench's functions, extracted
array, method=gear reltol=1e-4, 112 cases in 2597 CPU-s).

Every transistor transition lay beyond the model's eight cases, so the bench
looked further out on a 1/4 LSB grid. The slices' decisions gave lags of
0.615 ns to 0.644 ns at the direct slices and 0.771 ns to 0.839 ns at the
interpolated ones, against the model's 0.316 ns and 0.557 ns, and the codes
gave DNL of -0.749, +0.842 and -0.624 LSB for codes 16 to 18 and +0.781 and
-0.749 LSB for codes 1 and 2. The model's code transitions lay 0.96 LSB to
1.41 LSB above the transistors' ones. The lags agree with the review's
whole-converter run at the same corner (0.62 ns to 0.74 ns and 0.87 ns to
0.99 ns). The model therefore takes its apertures from runs at the droop
slew, and the bench resolves the middle slices T(16) to T(18) and the pair
of neighbours with the model's largest aperture step, so that two
temperatures stay within 30 CPU-minutes.

11.2 Droop bench as built
-------------------------

The bench takes the model's static part and every slice's aperture from
the model's own block runs at its corner (thresholds and gains at the latch
clock edge, the latch offsets from a six-step run, the slices' runs under
the droop), with no noise and no deadline, since the cases sit where one
code or the next is taken. It then converts the cases on the whole
converter, 1/16 LSB apart over 5/32 LSB about each model transition of
the middle slices T(16) to T(18) and of the pair of neighbours with the
model's largest aperture step. A transition outside the cases is looked
for on a 1/4 LSB grid, six cases outward, and a bracket wider than a step
is filled in, three passes at most, after which an open bracket fails the
run. Every case rests 80 mV above its level through one sampling edge and
falls at 50 mV/ns through the next.

The table below gives the resolved slices (signoff sim of the droop bench
at slow_cold, both temperature ends, on commit 659fbf8). The slow
transition is the model's static threshold, the lag is the distance of the
decision's transition below it over the slew, and the error is the
distance of the model's code transition from the transistors' plus half a
step.

=====  ============  ==========  ==========  ==========  ==========
Slice  Kind          Lag -40 C   DNL -40 C   Lag 125 C   DNL 125 C
=====  ============  ==========  ==========  ==========  ==========
T(13)  interpolated                          0.892 ns    0.743 LSB
T(14)  direct                                0.703 ns
T(15)  interpolated  0.823 ns    0.842 LSB
T(16)  direct        0.618 ns    -0.761 LSB  0.693 ns    -0.624 LSB
T(17)  interpolated  0.797 ns    0.746 LSB   0.838 ns    0.657 LSB
T(18)  direct        0.617 ns                0.680 ns
=====  ============  ==========  ==========  ==========  ==========

The row dnl_droop misses, 0.842 LSB at -40 C and 0.743 LSB at 125 C
against 0.5 LSB, because each interpolated slice lags about 0.2 ns more
than the direct slice below it, so the code between them narrows and the
one above widens. The row droop_agreement is met, 0.107 LSB and 0.104 LSB
against 0.25 LSB, over 22 and 29 cases. The run took 1165 CPU-s for both
temperatures on a machine shared with seven other sign-off runs. Equal
apertures are left to the slice redesign, and the reading's lag behind a
fast droop is stated in the datasheet.

11.3 Model droops after a conversion at rest
--------------------------------------------

In the first model runs under the droop each droop of a slice's run
followed the previous droop, so the latch input stage carried whichever
decision that droop had taken into the next (the memory of the third
review, T3), while every converter case follows a conversion that rests
80 mV above its level. Fix: each droop of the model's slice and static
runs now follows a conversion held at its start, as a droop of the rail
follows the rail at rest, so the latch enters every droop from a decision
taken above it, as in the converter's cases.

11.4 Aperture corrections by node kind
--------------------------------------

The model corrects each slice's small-signal lag by one large-signal
correction a slice kind, taken from the droop runs of T(16) and T(17).
With a correction for the top slices of their own kind, a droop run at
slow_cold, -40 C (scratch run of the bench's functions before commit
de2d427, relative tolerance 1e-4) placed T(16) to T(18) and T(29) within 0.1 LSB of the
transistors but T(30) 0.45 LSB off. T(30) sits on a direct node like
T(16), and its correction follows its node rather than its position at the
end of the array. Fix: every slice takes the correction of its node kind,
direct or interpolated, the top slices included (design notes 8.7).

11.5 Solver tolerance of the droop deck
---------------------------------------

The droop deck first set a relative tolerance of 1e-4 of its own. Eleven
cases about T(15) and T(16) at slow_cold, -40 C gave the same code in
every case at 1e-3 as at 1e-4, with VIN at the edge within 0.04 mV, in 333
CPU-s against 594 CPU-s (scratch run of the bench's converter function,
extracted array, not kept). The deck now runs at the sign-off's tolerance
of 1e-3.

11.6 Agreement inner pairs off their level
------------------------------------------

The agreement bench now converts each transition's inner pair, 1/16 LSB
either side of the model's transition, first, and the outer levels at
3/16 LSB only where the pair leaves the transition open. The first run of
it at slow_cold failed with an inner pair not found among the conversions
at the top of the range, because the latches' kick moves VIN by up to
0.43 mV off its staircase level there, a third of a step, while the bench
looked for each level within a quarter step. Fix: the bench looks for each
inner level within half a step, which still tells the pair's two levels
apart, and a unit test places a pair 0.43 mV off its level.


12 Top pair at full steering
============================

12.1 Reference device of P16 in triode
--------------------------------------

The headroom bench judged each pair only with VIN within 1 LSB of its own
tap. With VIN well below the top tap, P16 is fully steered, and its
reference device carries the whole tail current through one load while its
gate sits at VREFP. At ff, 1.08 V and 125 C its drain then fell to 0.787 V
and its source sat 0.400 V under VREFP, which left 0.145 V of drain-source
voltage against a vdss of 0.210 V with VIN at 0.65 V (scratch DC probe of
the headroom deck, cross_fast). The project row top_pair_range now holds
both devices of P16 over the whole converted range, 0.65 V to 1.05 V, at
every corner, supply and temperature. On commit a1463e2 it gave -64.2 mV
at cross_fast, 1.08 V, 125 C, -15.3 mV at fast_hot, 1.08 V, 125 C and
12.5 mV at typical, 1.08 V, 125 C (signoff sim of the headroom bench,
extracted array). The schematic gives the same DC figures.

12.2 Trials on P16
------------------

The full-steering margin is VDDA - VREFP - I R_L + (VGS - vdss), and the
gain of P16 is gm R_L. At one margin the gain is therefore set by gm/ID,
and by VGS - vdss at full tail. A shorter pair helps both in this kit,
because its threshold rises at short length. Each trial below was run on a
scratch copy with the schematic array: the headroom bench at ff, 1.08 V,
125 C with both passives, the thresholds bench at every corner with 1.08 V
and 1.32 V at both temperature ends, and the offset bench at T(31) at
typical with the row's 30 seeds where the trial came close. The gain is
the DC slope of T(31) at typical, -40 C, 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - P16 (pair, load, top string halves)
     - Margin, cross_fast (mV)
     - T(31) gain
     - Worst DNL (LSB)
     - Worst threshold error (mV)
     - T(31) offset sigma (mV)
   * - 30 um at L 0.4 um, 18.13 um by 3.3 um, 11.81 um each (as landed)
     - -64.2
     - 2.160
     - 0.123
     - 4.62
     - 2.09
   * - load 15.3 um by 3.92 um
     - 8.7
     - 1.882
     - 0.223
     - 6.41
     - not run
   * - tail of 8 fingers in place of 11
     - -11.5
     - 1.981
     - 0.199
     - 5.90
     - not run
   * - 60 um at L 0.2 um, load as landed
     - -54.2
     - 2.364
     - 0.089
     - 3.96
     - not run
   * - 60 um at L 0.2 um, load 15 um by 4 um
     - 24.0
     - 2.021
     - 0.149
     - 5.14
     - 2.26
   * - 60 um at L 0.3 um, load 14 um by 4.29 um, halves 14.6 um and 9.0 um
     - 20.9
     - 1.858
     - 0.089
     - 3.96
     - 2.31
   * - 60 um at L 0.2 um, load 15 um by 4 um, halves 13.6 um and 10.0 um (kept)
     - 24.0
     - 1.992
     - 0.089
     - 3.96
     - 2.27

A smaller load or tail alone buys the margin with gain, which pulls T(31)
down toward T(30) and takes the threshold error past its 6.25 mV limit.
A single pair's offset in the kit's mismatch model is 1.47 mV at 30 um by
0.4 um, 2.10 mV at 60 um by 0.2 um and 1.31 mV at 60 um by 0.3 um (scratch
runs of one pair with 168 uA of tail at tt, 150 draws each), because the
model draws a length error for each instance, which weighs more at short
length. The L 0.2 um pair still gave the lower T(31) offset, since it
keeps more gain at T(31) to divide the latch's offset.

12.3 The change
---------------

P16's pair is now 60 um at L 0.2 um in 12 fingers a device, with a load
of 15 um by 4 um, and the top string segment is split 13.6 um (OP29 to
OP30) to 10.0 um (OP30 to PEND16), so that T(31) lies in line with T(29)
and T(30). The pair's poly bars are at least 0.3 um wide to enclose their
contacts, which the first drawing at L 0.2 um missed (Cnt.d, four
errors at P16's dummies). The array was redrawn and extracted again, and
`signoff run signoff/keaflash_array.toml` ended in SIGNOFF PASS, with
array_dnl 0.087 LSB at worst. On the extracted array (signoff sim of each
bench at the corners of its rows, on the tree of commit 4582e8f):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Row
     - Before
     - After
   * - top_pair_range
     - -64.2 mV
     - 24.0 mV (cross_fast, 125 C, 1.08 V)
   * - pair_headroom
     - 22.7 mV (P7)
     - 22.7 mV (P7)
   * - dnl, inl
     - 0.123 LSB, 0.123 LSB
     - 0.089 LSB, 0.121 LSB
   * - threshold_error
     - 4.62 mV
     - 3.96 mV
   * - cin
     - 0.858 pF
     - 0.870 pF
   * - offset_sigma, T(29)
     - 1.91 mV, 1.55 mV
     - 2.12 mV, 1.87 mV
   * - decision, T(29), 125 C
     - 0.831 ns
     - 0.830 ns
   * - dnl_droop
     - 0.842 LSB, 0.743 LSB
     - 0.842 LSB, 0.743 LSB
   * - mismatch_dnl_converter
     - 0.900 LSB
     - 0.841 LSB
   * - tap_kickback
     - 1.326 mV
     - 1.325 mV
   * - settle, droop_decisions
     - 1.263 ns, 3 bits
     - 1.263 ns, 3 bits
   * - model_unresolved
     - 1 at 125 C
     - 1 at 125 C

The offset of T(29) rose by 11 % at typical and 21 % at slow_cold on the
extracted array. Note that the extraction numbers its devices anew after
any change of the layout, so the same seeds give every device a different
draw there, and the mismatch rows of the extracted array are new samples
of 30. The schematic keeps each device's draw, and on it the offset bench
with the row's 30 seeds gave the figures below (signoff sim offset
--schematic at typical and slow_cold, the landed circuit on a scratch copy
and commit 4582e8f). T(29) is unchanged there, and the change costs T(31)
0.18 mV at typical. The .ci/run of commit 41e94ba, on eight cores, gave
every figure of the extracted array above again.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Slice
     - Before, typical (mV)
     - After, typical (mV)
     - Before, slow_cold (mV)
     - After, slow_cold (mV)
   * - T(29)
     - 2.38
     - 2.37
     - 2.11
     - 2.09
   * - T(30)
     - not run
     - 2.26
     - not run
     - 2.02
   * - T(31)
     - 2.09
     - 2.27
     - not run
     - 1.96

12.4 Replica length in the headroom deck
----------------------------------------

The headroom deck reads vdss from a one-finger copy of each device, whose
size is typed into the deck. In the first trials of 12.2 the copies of P16
kept L 0.4 um while the pair was drawn at L 0.2 um, so the deck judged the
pair against the wrong vdss (-65.6 mV in place of -37.4 mV for a 40 um
pair at L 0.2 um, scratch runs at cross_fast, 1.08 V, 125 C), and nothing
flagged it. Those trials were run again with the copies at L 0.2 um, and
the table of 12.2 holds only the second runs. Fix: the deck's copies of P16
are at L 0.2 um, and a unit test (tests/test_headroom_replicas.py) checks
that every copy in the deck is one finger of its pair or tail in
cir/kf_preamp.sp and cir/kf_array.sp, with a stale length planted in a
copy of the deck text to show that it is found.
