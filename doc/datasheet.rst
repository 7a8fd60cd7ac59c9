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
otherwise, every figure comes from run A (section 9).

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 30 12 14

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
     - Status
   * - TBD
     -
     -
     -
     -
     -

5 Timing
========

The rising edge of CLK samples VIN. The clock buffer's CLKL reaches the
latches about 0.33 ns after the CLK edge at the pin, and each slice sees VIN
from 0.3 ns to 0.56 ns before its CLKL edge (section 4, aperture). The
latch decides and sets its SR output, and CLKD, which follows CLKL by
0.17 ns at slow_cold, registers THERM one period later. The binary code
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
     - 0.665 ns (T(29), slow_cold, 125 C)
     - decision bench (delay_clkd_ns), flow/therm_timing.tcl
   * - Earliest THERM change after CLKD, full-scale steps
     - 0.120 ns (fast_hot, -40 C)
     - therm_delay bench, flow/therm_timing.tcl
   * - Encoder clock period closed in the flow
     - 2.5 ns with 5 % derate
     - encoder_flow

VALID is low while rst_n is low, whatever the inputs, and rises with the
second CLKD edge after rst_n is released, when D holds the first real
conversion. It stays high until the next reset. Reset must be held over at
least two CLKD edges at power-up, since the SR latches start between states
and the first conversion is not meaningful. Code 0 with VALID low means no
conversion and must never be read as a droop.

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
flow with 249 standard cells and 4052 um2 of cell area.

.. image:: kf_array_layout.png
   :width: 100 %

8 Known limitations
===================

The limitations below are known and stand open.

- An in-range step of 1.5 LSB or more that arrives 1.26 ns before sampling
  can still leave interpolated slices wrong at slow_cold (project rows
  settle and droop_decisions, unmet). A droop that arrives earlier in the
  period is converted right.
- The latch's input equalizer swings every preamplifier output once a
  period, and the ladder taps are still up to 1.34 mV off at the next
  sampling edge (project row tap_kickback, unmet against 0.625 mV). The
  thresholds that the agreement bench measures on the whole converter
  include this kick.
- The model's apertures come from one slice of each kind (T(16), T(17) and
  T(29)), and its noise is an estimate from .noise of the preamplifier
  outputs and the latch input stage, without the clocked StrongARM stage.
- The whole converter's mismatch DNL from the model refers each latch's
  offset through the DC gain of its slice, which is higher than the gain
  at the sampling edge (1.9 against 2.5 at T(29), slow_cold, -40 C), so the
  latch share at the top is understated by about a quarter.
- The latches, the clock buffer and the routes from the array are not
  drawn, and their wiring is estimated.
- In P12 to P16 the shorted dummies of the six-finger pairs sit on OUTN,
  which carries about 11 fF more than OUTP in the extracted array.

9 Runs
======

TBD
