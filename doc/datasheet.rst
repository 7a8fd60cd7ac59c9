.. ============================================================================
.. datasheet.rst  keaflash datasheet
.. ============================================================================

=====================================================
keaflash: 5-bit 400 MS/s interpolating flash ADC
=====================================================

1 Function
==========

keaflash is a 5-bit, 400 MS/s flash converter on IHP SG13G2 sg13_lv
devices, built to watch a processor core rail for supply droop. It
converts the rail directly, with no sample-and-hold, over 0.65 V to 1.05 V
in 32 codes of 12.5 mV, and needs no trim.

A 16-segment rppd ladder between VREFN (0.64375 V) and VREFP (1.04375 V)
gives 17 taps, each feeding a resistively loaded NMOS preamplifier. Two
rppd interpolation strings join neighbouring preamplifier outputs, so 17
preamplifiers serve 31 StrongARM latches, and every interpolated threshold
averages the offsets of two preamplifiers. Each latch has a continuous
input stage and holds its decision in a NAND SR latch. A clock buffer
drives the 31 latches (CLKL) and the encoder (CLKD). The encoder registers
the thermometer code at the next CLKD edge, removes single bubbles,
converts to binary and registers the code, so the code lags its sampling
edge by two periods.

The block diagram is shown below.

::

    VREFP ─┬─[R]─┬─[R]─ ... ─[R]─┬─ VREFN     ladder, cmim on every tap
           t16   t15              t0
            │     │                │
    VIN ──► P16   P15   ...       P0          17 preamplifiers
            │ ╲ ╱ │ ╲ ╱            │          two interpolation strings
           (e)(i)(d)(i) ...  (i)  (e)         15 direct, 16 interpolated outputs
               │  │        │
              L31 ...     L1                  31 latches with SR outputs
               └──────┬────┘
    CLK ─► clock buffer ─► CLKL, CLKD         THERM[30:0] ─► encoder ─► D[4:0], VALID

The transition between codes k-1 and k lies at T(k) = 0.65 V +
(k - 0.5) x 12.5 mV for k = 1 to 31, and THERM[k-1] is high when VIN is
above T(k).

2 Pins
======

The pins of the converter (kf_adc with kf_encoder) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 V to 1.32 V
   * - VIN
     - input
     - monitored rail, 0.65 V to 1.05 V
   * - VREFP, VREFN
     - input
     - references, 1.04375 V and 0.64375 V, 10 ohm source or less
   * - IBIAS
     - input
     - bias current, 50 uA sunk by the converter
   * - CLK
     - input
     - 400 MHz clock; the rising edge samples
   * - rst_n
     - input
     - encoder reset, active low, asynchronous
   * - D[4:0]
     - output
     - binary code, two periods after its sampling edge
   * - VALID
     - output
     - high when D holds a conversion
   * - THERM[30:0], CLKD
     - internal
     - latch outputs and encoder clock, brought out for test

3 Operating conditions
======================

The converter is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Sample rate
     -
     - 400 MS/s
     -
   * - VIN range converted
     - 0.65 V
     -
     - 1.05 V
   * - Reference source resistance
     -
     -
     - 10 ohm
   * - Bias current
     -
     - 50 uA
     -

The corners are tt at 1.20 V and 27 C (typical), ss with wcs passives at
1.08 V and -40 C (slow_cold), ff with bcs passives at 1.32 V and 125 C
(fast_hot), and the crossings ff with wcs passives (cross_fast) and ss
with bcs passives (cross_slow) at 1.08 V, which the DC rows take at every
supply and temperature.

4 Electrical characteristics
============================

The table below gives every row of the specification with its limit, its
typical and worst figure and where the worst lies. Source says whether the
figure comes from the model, from the whole converter with the extracted
array (extracted), or from a bench of the array alone. The latches and the
clock buffer are always simulated from their schematics. Unless named
otherwise, every figure comes from run G (section 9).

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 30 12 14

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
     - Status
   * - ramp_codes_typical, ramp_codes
     - 32 codes
     - 32
     - 32 at slow_cold and fast_hot
     - extracted
     - met
   * - ramp_bad_steps_typical, ramp_bad_steps
     - 0 steps
     - 0
     - 0 at slow_cold and fast_hot
     - extracted
     - met
   * - power
     - 14 mW
     - 6.45 mW
     - 8.14 mW at fast_hot, 4.99 mW at slow_cold (no row there)
     - extracted
     - met
   * - dnl, every corner, supply and temperature
     - 0.5 LSB
     - 0.085 LSB
     - 0.089 LSB (cross_slow, 125 C, 1.32 V)
     - extracted array
     - met
   * - inl, same
     - 0.5 LSB
     - 0.092 LSB
     - 0.121 LSB (cross_slow, 125 C, 1.32 V)
     - extracted array
     - met
   * - dnl_mismatch, 30 samples
     - 0.75 LSB
     -
     - 0.291 LSB (typical, sample 28)
     - extracted array
     - met
   * - offset_sigma, 30 samples, T(29) on the extracted array
     - 2.5 mV
     - 2.12 mV
     - 1.87 mV at slow_cold
     - extracted
     - met, small margin (see below)
   * - decision, T(29), 0.5 LSB overdrive
     - 1.0 ns
     -
     - 0.830 ns (slow_cold, 125 C), 0.669 ns at -40 C
     - extracted
     - met
   * - decision_stretch
     - 0.7 ns
     -
     - 0.830 ns (slow_cold, 125 C)
     - extracted
     - missed, stretch
   * - tail_headroom, every tail
     - 0 mV
     -
     - 74.2 mV (P0, slow_cold)
     - extracted array
     - met
   * - pair_headroom, each pair with VIN within 1 LSB of its tap
     - 0 mV
     - 305.2 mV
     - 22.7 mV (P7, cross_fast, 125 C, 1.08 V)
     - extracted array
     - met
   * - cin, mid-scale
     - 1.0 pF
     - 0.870 pF
     -
     - extracted array
     - met
   * - sinad, 10.06 MHz, 4096 points
     - 28 dB
     -
     - 30.92 dB (slow_cold, 125 C), 30.93 dB at -40 C
     - model
     - met
   * - model_agreement
     - 0.25 LSB
     - 0.157 LSB
     - 0.157 LSB (typical); 0.098 LSB slow_cold, 0.088 LSB fast_hot
     - model and extracted
     - met
   * - encoder_mismatches, encoder_vectors
     - 0, 1000
     - 0 of 3949
     -
     - logic, Icarus
     - met
   * - encoder_reset
     - 0 bits
     - 0
     -
     - logic, Icarus
     - met
   * - encoder_period, encoder_derate
     - 2.5 ns, 5 %
     - 2.5 ns, 5 %
     -
     - routed encoder
     - met
   * - encoder_setup_slack, encoder_hold_slack
     - 0 ns
     -
     - 0.618 ns, 0.125 ns over the slow and fast libraries
     - routed encoder
     - met
   * - encoder_route_violations
     - 0
     - 0
     -
     - routed encoder
     - met

The offset_sigma figures come from T(29) on the extracted array, while the
specification's row names the schematic. On the schematic the same bench
with the same 30 seeds gives 2.37 mV at T(29), 2.26 mV at T(30) and
2.27 mV at T(31) at typical, and 2.09 mV, 2.02 mV and 1.96 mV at slow_cold
(design notes 12.3). T(29) to T(31) lie close together, and any of them
can be the worst for a given set of draws. A 30-sample sigma is known to
about 13 %, so the margin to 2.5 mV is small.

The project holds further rows of its own, from the design reviews and
the design notes, on the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 30 12 14

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
     - Status
   * - threshold_error
     - 6.25 mV
     - 3.64 mV
     - 3.96 mV (cross_slow, -40 C, 1.32 V)
     - extracted array
     - met
   * - top_pair_range, both devices of P16 over VIN 0.65 V to 1.05 V
     - 0 mV
     - 304.7 mV
     - 24.0 mV (cross_fast, 125 C, 1.08 V)
     - extracted array
     - met
   * - therm_hold
     - 0 ns
     -
     - 0.121 ns (fast_hot, -40 C)
     - extracted
     - met
   * - step_decisions
     - 0 bits
     - 0
     - 0 at slow_cold and fast_hot
     - extracted
     - met
   * - stress_terminal
     - 1.6 V
     -
     - 1.529 V (fast_hot, -40 C)
     - extracted
     - met
   * - stress_rail
     - 300 mV
     -
     - 215.4 mV (fast_hot, -40 C)
     - extracted
     - met
   * - encoder_valid
     - 0 samples
     - 0
     -
     - logic, Icarus
     - met
   * - droop_agreement, 50 mV/ns droop
     - 0.25 LSB
     -
     - 0.108 LSB (slow_cold, -40 C), 0.105 LSB at 125 C
     - model and extracted
     - met
   * - model_unresolved
     - 0
     -
     - 1 (slow_cold, 125 C), 0 at -40 C
     - model
     - unmet
   * - dnl_droop, 50 mV/ns droop
     - 0.5 LSB
     -
     - 0.842 LSB (slow_cold, -40 C), 0.743 LSB at 125 C
     - extracted
     - unmet
   * - mismatch_dnl_converter, 30 samples
     - 0.75 LSB
     -
     - 0.841 LSB (typical, sample 17)
     - model
     - unmet
   * - tap_kickback
     - 0.625 mV
     - 1.33 mV
     - 1.33 mV (typical); 1.16 mV slow_cold, 1.28 mV fast_hot
     - extracted
     - unmet
   * - settle
     - 1.25 ns
     - 1.262 ns
     - 1.263 ns (slow_cold); 1.261 ns fast_hot
     - extracted
     - unmet
   * - droop_decisions
     - 0 bits
     - 0
     - 3 bits (slow_cold); 0 at fast_hot
     - extracted
     - unmet

Pairs P0 to P15 leave saturation when VIN lies far from their own tap and
they are fully steered (P0 -316 mV at cross_fast, 1.08 V, 125 C, in a
scratch copy of the headroom deck that judges every pair over the whole
range), which no requirement forbids. The top pair is held over the whole
range by top_pair_range.

The model gives the further figures below at slow_cold, -40 C and 125 C,
from the same run. Its noise is an estimate from ngspice .noise of the
preamplifier outputs and of the latch input stage, each integrated from
100 kHz to 100 GHz and referred to VIN through the slice's DC gain. ngspice
has no periodic noise analysis, so the clocked StrongARM stage is not in
it. Every slice has its own aperture, taken from its lag behind a
50 mV/ns droop, and the latch deadline is the latest decision that the SR
latch still took in the latch run at that corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 125 C
   * - SNR, SFDR
     - 32.28 dB, 40.64 dB
     - 32.33 dB, 40.67 dB
   * - ENOB
     - 4.85 bits
     - 4.84 bits
   * - Input-referred comparator noise, largest slice (estimate from .noise)
     - 170 uV rms
     - 352 uV rms
   * - Aperture before the latch clock edge under the droop, mean of the
       direct, interpolated and top slices
     - 621, 805, 595 ps
     - 684, 847, 640 ps
   * - Largest aperture step between neighbouring slices
     - 206 ps
     - 189 ps
   * - Decision delay at 6.25 mV at the latch input (t0) and regeneration
       time constant
     - 0.790 ns, 48.0 ps
     - 0.795 ns, 87.5 ps
   * - Latch deadline after the latch clock edge (CLKD edge less setup)
     - 1.483 ns (2.469 ns)
     - 1.433 ns (2.471 ns)

With each latch's offset in the same mismatch sample, measured behind its
source resistance at its common level, added over its slice's gain at the
latch clock edge, the model gives the whole converter a mismatch DNL of
0.478 LSB mean and 0.125 LSB sigma over 30 samples at typical, 0.841 LSB
at worst (sample 17), against 0.291 LSB at worst for the array alone
(run G, project row mismatch_dnl_converter, unmet).

Under a 50 mV/ns droop the reading lags VIN. The direct slices decide on
VIN as it was 0.62 ns before the sampling edge at slow_cold, -40 C
(0.70 ns at 125 C) and the interpolated slices 0.82 ns to 0.89 ns before
it, so a falling rail reads 2.5 LSB to 3.6 LSB high at that slew (droop
bench, run G, design notes 11.2).

The curves below come from run G. DNL and INL are taken from the DC
thresholds of the extracted array at each process corner at its own supply
and temperature.

.. image:: datasheet_dnl_inl.png
   :width: 80 %

The transfer of the whole converter on the 128-conversion ramp at typical
is shown below, each code against VIN at its sampling edge.

.. image:: datasheet_ramp.png
   :width: 80 %

The offset of T(29) over the 30 fixed-seed samples at typical and at
slow_cold is shown below.

.. image:: datasheet_offset.png
   :width: 80 %

The decision delay of T(29) against its input-referred overdrive at
slow_cold is shown below, with the law that the model fits to it.

.. image:: datasheet_decision.png
   :width: 80 %

The model's spectrum of the 4096-point sine at slow_cold, -40 C, is shown
below.

.. image:: datasheet_spectrum.png
   :width: 80 %

5 Timing
========

The rising edge of CLK samples VIN. At slow_cold the clock buffer's CLKL
reaches the latches about 0.33 ns after the CLK edge at the pin, and each
slice sees a slow VIN 0.29 ns to 0.56 ns before its CLKL edge, and a
50 mV/ns droop 0.6 ns to 0.9 ns before it (section 4). The latch decides
and sets its SR output, and CLKD, which follows CLKL by 0.17 ns at
slow_cold, registers THERM one period later. The binary code
appears after the CLKD edge that follows, two periods after its sampling
edge. The encoder's timing figures are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Latency, sampling edge to D and VALID
     - 2 periods of CLKD
     - encoder_tb, ramp
   * - Latest THERM change after CLKD, 0.5 LSB overdrive
     - 0.661 ns (T(29), slow_cold, 125 C)
     - decision bench (delay_clkd_ns), flow/therm_timing.tcl
   * - Earliest THERM change after CLKD, full-scale steps
     - 0.120 ns (fast_hot, -40 C)
     - therm_delay bench, flow/therm_timing.tcl
   * - Encoder clock period closed in the flow
     - 2.5 ns with 5 % derate
     - encoder_flow

VALID is low while rst_n is low, whatever the inputs, and rises with the
third CLKD edge after rst_n is released: the first edge drops whatever the
latches held, the second registers the first conversion sampled after
release, and the third registers its code. VALID counts CLKD edges, so a
clock that starts only after release still leaves VALID low until a
conversion sampled with the clock running has reached D. It stays high
until the next reset. Code 0 with VALID low means no conversion and must
never be read as a droop.

rst_n must be held low while CLK is gated, because a stopped clock leaves
D and VALID on the last conversion. After power-up, rst_n must be held low
for at least 20 ns after the last of VDDA, the references and IBIAS has
reached its final value. The slowest case is IBIAS coming last, where the
tail bias charges from 50 uA and every threshold at the sampling edge
comes within 0.1 LSB of its final place within 18.3 ns (whole converter
from zero supplies at slow_cold, -40 C and 125 C, `make startup`, design
notes 9.5).

6 Reference and bias
====================

The ladder draws about 250 uA between the references, so every ohm of
source resistance moves the end taps by 0.25 mV toward mid-scale. Every
figure of this datasheet was taken with 10 ohm in each reference, which is
the largest source resistance allowed and costs 1.25 % of gain. DNL and INL
do not depend on it, but the absolute place of every threshold does (row
threshold_error). Each inner tap is decoupled on chip by a cmim capacitor.

IBIAS takes 50 uA from a source of 1 Mohm or more into a diode-connected
NMOS, which every preamplifier tail mirrors. The latch input stages take
their current from devices whose gate is at VDDA, so their current follows
process, supply and temperature (15 uA to 58 uA a latch), not IBIAS.

7 Layout
========

The preamplifier array (kf_array: ladder, bias master, 17 preamplifiers and
both interpolation strings) is drawn with the kit's PCells by
layout/kf_array.py and measures 358.2 um by 115.0 um (0.0412 mm2). The
preamplifier pairs are drawn common-centroid, and each interpolation string
resistor starts at its interpolated node and reaches its direct node on
Metal1. The array is clean in the kit's KLayout DRC deck, matches its
schematic in netgen, and is simulated from Magic's extraction in every
converter bench. The latches, the clock buffer and the routes from the
array to the latches are not drawn yet, and their wiring is estimated
(cir/kf_array_wiring.inc). The encoder was placed and routed in the stock
flow with 281 standard cells and 4378 um2 of cell area (run G).

.. image:: kf_array_layout.png
   :width: 100 %

8 Known limitations
===================

The limitations below are known and stand open.

- An in-range step of 1.5 LSB or more that arrives 1.26 ns before sampling
  can still leave interpolated slices wrong at slow_cold (project rows
  settle and droop_decisions, unmet). A droop that arrives earlier in the
  period is converted right.
- Under a 50 mV/ns droop the interpolated slices lag VIN about 0.2 ns more
  than the direct slices, so the droop DNL reaches 0.842 LSB at slow_cold
  (project row dnl_droop, unmet against 0.5 LSB), and the reading trails
  the rail by the lag of section 4.
- The slowest latch decision misses the CLKL falling edge once over the
  model's sine at slow_cold, 125 C, and the SR latch then holds the
  previous bit (project row model_unresolved, unmet).
- The model puts the whole converter's mismatch DNL at 0.841 LSB at worst
  over 30 samples at typical (project row mismatch_dnl_converter, unmet
  against 0.75 LSB), because the gain at the latch inputs is low.
- The latch's input equalizer swings every preamplifier output once a
  period, and the ladder taps are still up to 1.33 mV off at the next
  sampling edge (project row tap_kickback, unmet against 0.625 mV). The
  thresholds that the agreement bench measures on the whole converter
  include this kick.
- The model's noise is an estimate from .noise of the preamplifier outputs
  and the latch input stage, without the clocked StrongARM stage.
- The latch input stages take their current from devices whose gate is at
  VDDA, not from IBIAS.
- The largest VIN source impedance is not specified yet. The converter
  benches drive VIN through 25 ohm and 2 pF, the slice benches through
  10 ohm.
- The latches, the clock buffer and the routes from the array are not
  drawn, and their wiring is estimated.
- In P12 to P15 the shorted dummies of the six-finger pairs sit on OUTN,
  which carries about 11 fF more than OUTP in the extracted array.

9 Runs
======

Every figure names the run that made it. The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and state
   * - E
     - Each bench of signoff/keaflash.toml run once at every corner of its
       rows, `/usr/bin/time signoff sim signoff/keaflash.toml BENCH -j 1`,
       seven benches at a time on eight cores, on commit 659fbf8, before
       the change of P16 (design notes 10.6 and 12). Only the CPU figures
       of the README come from it now.
   * - G
     - `.ci/run` of commit 41e94ba in a fresh clone with an empty HOME on
       eight cores: the build, the unit tests (306 passed) and `signoff
       run` of both configurations, faults included. It passed in 31 min
       9 s with 219.4 CPU-minutes, with SIGNOFF OPEN for the converter
       (every failing row and fault on the pending list) and SIGNOFF PASS
       for the drawn array. The datasheet's curves come from its run
       folders (`make plots`).
   * - CI
     - `.ci/run` on each commit, in a fresh clone with an empty HOME: the
       build, the unit tests and `signoff run` of both configurations,
       faults included, without the release bars. Held to two cores on
       commit de70d47, before the change of P16, it passed in 133 min 13 s
       with 262.4 CPU-minutes (design notes 10.7).
