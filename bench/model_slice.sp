* model_slice: latch input, decision time and aperture of one slice
* ==============================================================================
* model_slice.sp  slice timing for the behavioural model
* ==============================================================================
* The caller sets the parameters slice (k of T(k)) and threshold (its DC
* transition in V) and includes the cells ahead of this deck.

.csparam slice = {slice}

.include bench/slice.inc

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* VIN moves 1.0 ns after each clock source edge, about 0.7 ns after the
* latches have sampled and 0.6 ns before their inputs are released, so the
* preamplifier has settled when the latch input builds up again. Conversions
* 1 to 6 hold VIN at -10, +3, -3, +1, -1 and +10 mV about the threshold, so
* the SR outputs switch in each. Conversions 7 and 8 take VIN through the
* threshold on a rising and a falling ramp of 5 mV/ns, close to the latch
* clock edge.
.param slope = 5e6
.param rise  = 18.13n
.param fall  = 20.63n

vin  VINS 0 pwl(
+  0      {threshold + 10m}   1.30n  {threshold + 10m}
+  1.32n  {threshold - 10m}   3.80n  {threshold - 10m}
+  3.82n  {threshold + 3m}    6.30n  {threshold + 3m}
+  6.32n  {threshold - 3m}    8.80n  {threshold - 3m}
+  8.82n  {threshold + 1m}    11.30n {threshold + 1m}
+  11.32n {threshold - 1m}    13.80n {threshold - 1m}
+  13.82n {threshold + 10m}   16.30n {threshold + 10m}
+  16.32n {threshold + slope * (16.32n - rise)}
+  18.80n {threshold + slope * (18.80n - rise)}
+  18.82n {threshold - slope * (18.82n - fall)}
+  21.30n {threshold - slope * (21.30n - fall)}
+  22n    {threshold - slope * (21.30n - fall)})
rin  VINS VIN 10

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
let latch = slice - 1
save v(clkm) v(clkd) v(vin) v(vdda) v(vssa) v(q$&latch) v(qb$&latch) v(op$&latch) v(on$&latch)
tran 10p 22n

set wr_singlescale
set wr_vecnames
let clkm = v(clkm)
let clkd = v(clkd)
let vin = v(vin)
let vdda = v(vdda)
let vssa = v(vssa)
let q = v(q$&latch)
let qb = v(qb$&latch)
let latch_input = v(op$&latch) - v(on$&latch)
wrdata model_slice.dat clkm clkd vin vdda vssa q qb latch_input
.endc

.end
