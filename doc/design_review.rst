.. ============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ============================================================================

======================
keaflash design review
======================

1 Findings of the plan review
=============================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below is kept with its failing case, its severity, the fix that
the plan took, and the test or run that covers it now. A run named as
pending has not been made yet and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The end preamplifiers have string on one side only, so T(1) and T(31)
       move by 0.44 LSB at R_S = R_L.
     - serious
     - R_S of at least 4 R_L (15 kohm against 3.7 kohm).
     - thresholds bench, rows dnl and inl at every corner
   * - R2
     - The top pair leaves saturation at ff, 125 C, 1.08 V with wcs rppd and
       VIN near tap 16.
     - serious
     - Corners cross_fast and cross_slow for the DC rows, and a load drop
       graded down over the upper preamplifiers.
     - headroom bench, row pair_headroom at every corner
   * - R3
     - Input capacitance of 1.05 pF to 1.3 pF with 250 uA tails.
     - serious
     - 150 uA tails, pairs of 8 um2, R_L near 3.3 kohm.
     - cin bench, row cin
   * - R4
     - The slice offset budget has no statistical margin for 30 samples.
     - serious
     - Slice budget 2.0 mV, latch input pair L of 0.3 um or more.
     - offset bench, row offset_sigma with 30 samples
   * - R5
     - A late latch decision reaches a single output register and gives a
       sparkle of any size.
     - serious
     - THERM registered on the next CLKD edge, encoding in the following
       period, two conversions of latency.
     - encoder_tb, ramp bad_steps; encoder_flow bench, rows
       encoder_setup_slack and encoder_hold_slack, with the THERM input
       delays taken from the decision and therm_delay benches
       (flow/therm_timing.tcl); the model's unresolved decisions, project
       row model_unresolved at slow_cold, both temperature ends, and its
       planted fault
       clkbuf_encoder_phase
   * - R6
     - A model bench with a transistor ramp inside makes CI run 63 to 118
       minutes.
     - serious
     - Model and agreement benches split, 1 mV threshold steps, offset by
       bisection, 128 conversions in one ramp.
     - the stage times that .ci/run prints; with the model and agreement
       benches a whole sign-off takes about 52 minutes and 349 CPU-minutes
       on eight cores, beyond the 30-minute aim (design notes 10)
   * - R7
     - Ramps on a 1/8 LSB grid cannot resolve a 0.25 LSB agreement.
     - serious
     - Transitions interpolated between bracketing conversions at the VIN
       node, latency removed.
     - agreement bench, row model_agreement at the three process corners:
       four conversions 1/8 LSB apart about each model transition, the
       figure being the distance plus half that step
   * - R8
     - A slice with one latch and an unloaded clock buffer is optimistic.
     - moderate
     - Full clock load and two latches each side of the measured one.
     - offset and decision benches
   * - R9
     - Latch kickback bends the ladder taps.
     - moderate
     - cmim decoupling on each tap, 0.05 LSB budget.
     - kickback bench, project row tap_kickback at the three process
       corners; ramp bench
   * - R10
     - The SINAD sine overran the quantiser span.
     - moderate
     - Sine centred at 0.84375 V.
     - model bench, row sinad; the ideal 5-bit quantiser of that sine gives
       31.65 dB (tests/test_spectrum.py)
   * - R11
     - The preamplifier gain cannot be held to one value over corners.
     - moderate
     - Gain budget of 3 to 5.5, offset and decision sized at the extremes.
     - offset and decision benches at slow_cold
   * - R12
     - Symmetric SR latches can power up at VDDA/2 and give unknown codes.
     - moderate
     - Reset held over three CLKD edges, codes counted after the pipeline
       fills, an unknown code counted as a bad step.
     - ramp bench, encoder_reset
   * - R13
     - Power closes with less margin than planned.
     - moderate
     - Power measured on the whole converter.
     - ramp bench, row power
   * - R14
     - The block diagram gave P16 a direct output.
     - minor
     - Corrected.
     - thresholds bench (31 outputs)

2 Cases found while building the first cut
==========================================

Two further cases were found by reading the plan during the first cut,
without simulation. They are named B1 and B2 here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The encoder's hold constraint takes its shortest THERM delay from a
       0.5 LSB overdrive at 125 C, while a full-scale step at ff, 1.32 V and
       -40 C decides much sooner.
     - serious
     - The earliest THERM change after CLKD is measured with full-scale steps
       at fast_hot at both temperature ends, and it sets the encoder's minimum
       input delay.
     - therm_delay bench, project row therm_hold at fast_hot, -40 C and
       125 C (114 ps after CLKD at -40 C, schematic, sign-off run of commit 1ddc06b); the encoder flow takes its
       figure on the extracted array, 0.120 ns, as the minimum THERM input
       delay (flow/therm_timing.tcl)
   * - B2
     - Source resistance at VREFP and VREFN moves every threshold, and the
       endpoint figures hide it.
     - serious
     - The references may have at most 10 ohm of source resistance, and a
       project row holds every threshold to its ideal place.
     - thresholds bench, row threshold_error at every corner

3 Findings of the review of the converter as built
===================================================

After the first landing the netlists, benches and results were reviewed
again, and the serious cases were simulated on the schematic. Each finding
is listed below with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The offset bench measured only T(16). With graded loads P15 has about
       half the gain of P0 to P7, and T(30) gave 3.27 mV sigma against the
       2.5 mV limit.
     - serious
     - The latch got an input stage that is never clocked, P12 to P16 a
       30 um pair with every graded load kept at 60 um2 (design notes 5.3 and
       5.4), and the interpolation strings were graded with the loads, so
       that the top interpolated nodes settle before sampling (design notes
       5.8). On the extracted array T(29), the worst slice, went from
       2.61 mV to 2.14 mV at typical and 1.84 mV at slow_cold (.ci/run of
       commit bed4dbc), and T(30) gives 2.15 mV; the row is met, by 14 % at
       typical.
     - offset bench at T(29), row offset_sigma at typical and slow_cold;
       `make offsets` sweeps T(16), T(29), T(30) and T(31) (design notes 5.1
       and 5.4); decision bench at T(29), the slowest slice on the
       extracted array (design notes 5.7 and 5.8)
   * - S2
     - At the reset edge the latch input pair returns its channel charge
       into preamplifier outputs of several kilohms, which rise to 1.76 V
       with VDDA at 1.32 V.
     - serious
     - The clocked latch input pair, the cause, is replaced by a continuous
       input stage, and an opposite-phase copy of the StrongARM input devices
       takes up the charge of the small StrongARM pair (design notes 5.3).
     - stress bench, project rows stress_terminal and stress_rail at
       fast_hot, -40 C and 125 C
   * - S3
     - Interpolated outputs settle less than direct ones before sampling.
     - moderate
     - Interpolated slices measured in the offset and decision benches;
       the strings graded with the loads, so that the top interpolated nodes
       keep 84 % of their DC gain at the sampling edge instead of 67 %
       (design notes 5.8). The model takes the aperture of a direct, an
       interpolated and a top slice from its own slice runs (design notes
       8.1).
     - offset and decision benches (slice parameter), `make offsets` and
       `make decisions`; model bench, row sinad
   * - S4
     - step_decisions saw only full-scale steps that arrive just after the
       decision.
     - moderate
     - Open. The rows fail at slow_cold after three recorded attempts
       (design notes 5.5) and stand in signoff/pending.
     - settle bench, project rows settle and droop_decisions at the three
       process corners
   * - S5
     - Every bench held VSSA ideal, and tap kickback was read only on taps 7
       to 9 at mid-scale.
     - moderate
     - VSSA through 0.5 ohm and 200 pF in every transient bench, kickback
       read on every inner tap with VIN at the bottom, middle and top.
     - kickback bench, row tap_kickback; ramp, therm_delay, settle, stress,
       offset and decision benches
   * - S6
     - Reset clears the encoder to code 0, the deepest droop.
     - moderate
     - The encoder has a valid output, low through reset and until the
       third CLKD edge after release, when the code holds the first
       conversion sampled after release (see T4). The reference model,
       encoder_tb, the d_cosim harness and the ramp's post script follow it.
     - encoder_reset bench, project row encoder_valid (samples through three
       resets, power-up with unknown inputs first); encoder_tb with resets in
       its vectors; ramp bench
   * - S7
     - pair_headroom reported P16, while P7 has the least margin.
     - moderate
     - Every pair within 1 LSB of its tap and every tail over the whole sweep.
     - headroom bench, rows pair_headroom and tail_headroom (P7 gives 22.7 mV
       at cross_fast, 1.08 V, 125 C, on the extracted array in the .ci/run
       of commit bed4dbc)
   * - S8
     - dnl_mismatch leaves out the latch offsets.
     - moderate
     - The model adds each latch's offset, found by bisection on 31
       latches in the same mismatch sample, over its slice's DC gain, and
       the datasheet gives the whole converter's mismatch DNL as a model
       figure.
     - model_mismatch bench, project row mismatch_dnl_converter (30
       samples at typical), pending (see T5)

4 Findings of the review of the converter with its drawn array
==============================================================

The converter with its drawn array, its model and the encoder's flow was
reviewed from a fresh clone of its CI run. Each finding is listed below
with the test or run that covers it now. Rows that stand on the pending
list are marked so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The model's latch deadline was the CLKD capture edge less the setup,
       while the StrongARM is precharged at the CLKL falling edge and the SR
       latch then keeps its previous bit.
     - serious
     - The deadline is measured in the latch run at the bench's corner: the
       longest delay to the later SR output of a decision that the SR latch
       still took. The CLKD edge less the setup bounds it only where it
       comes first. The latch itself is made faster in the slice redesign.
     - model bench, project row model_unresolved at slow_cold, -40 C and
       125 C, pending (1 decision at 125 C); the fault
       clkbuf_encoder_phase pending beside it (design notes 8.8)
   * - T2
     - Direct and interpolated slices lag a 50 mV/ns droop by different
       times, so codes go missing, and the model took its apertures from
       5 mV/ns ramps.
     - serious
     - Every slice's aperture is taken at the droop slew, with one
       large-signal correction a node kind. A droop bench converts cases
       1/16 LSB apart about the model's transitions at slow_cold. Equal
       apertures are left to the slice redesign.
     - droop bench, project rows dnl_droop (pending) and droop_agreement at
       slow_cold, -40 C and 125 C; model bench prints aperture_step_ps
       (design notes 11)
   * - T3
     - In-range steps fail on the interpolated node and on the latch input
       stage, which neither the equalizer nor the reset clears.
     - serious
     - Open. The latch input stage's reset and the interpolated nodes' time
       constant are left to the slice redesign.
     - settle bench, project rows settle and droop_decisions, pending
   * - T4
     - VALID trusted the clock and the bias to be running at reset release.
     - serious
     - VALID rises at the third CLKD edge after release, counted only once
       the clock runs, and the datasheet gives the rst_n hold after
       power-up from a transistor run that ramps the supplies, references
       and IBIAS from zero.
     - encoder_reset bench with a late clock and unknown THERM, project
       row encoder_valid; `make startup` (design notes 9.3 to 9.7)
   * - T5
     - The converter's mismatch DNL was near its limit, with latch offsets
       taken on ideal sources and a slice fixture without the equalizer in
       its load latches.
     - serious
     - Latch offsets measured behind each input's source resistance at its
       common level, load latches that keep the StrongARM and the equalizer,
       and a project row on the model's mismatch DNL. Raising the gain at
       the latch inputs is left to the slice redesign.
     - model_mismatch bench, project row mismatch_dnl_converter at typical,
       pending (0.841 LSB); offset bench (design notes 8.9 and 10.4)
   * - T6
     - The latch input stage takes its current from a gate tied to VDDA.
     - moderate
     - Open, left to the slice redesign.
     - none yet; listed under the datasheet's limitations
   * - T7
     - The VIN source impedance is specified nowhere.
     - moderate
     - Open, left to the slice redesign, which changes the kick that VIN
       sees.
     - none yet; listed under the datasheet's limitations
   * - T8
     - The sign-off no longer fitted a two-core machine.
     - serious
     - The model's parameters from block runs, the sign-off's solver at a
       relative tolerance of 1e-3, the KLU solver in every transient deck,
       bisection in one transient, and longer step limits where the figures
       held. .ci/run prints its CPU-minutes. Open: the two-core run
       still takes 262 CPU-minutes and 133 minutes.
     - .ci/run, last line; the two-core CI run of design notes 10.7

5 Findings after the reviews
============================

The finding below was made after the reviews, by the headroom bench run
over the whole input range.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T9
     - P16's reference device leaves saturation at ff, 1.08 V, 125 C, VIN
       well below VREFP.
     - moderate
     - P16's pair 60 um at L 0.2 um, load 15 by 4 um, top string
       rebalanced.
     - headroom bench, row top_pair_range, design notes 12
