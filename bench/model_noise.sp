* model_noise: preamplifier and latch input stage noise at each threshold
* ==============================================================================
* model_noise.sp  noise estimate for the behavioural model
* ==============================================================================
* The caller sets th1 to th31, the DC transitions in V, as .csparam lines and
* includes the cells ahead of this deck. ngspice has no periodic noise
* analysis, so the clocked StrongARM stage is left out. The preamplifier
* outputs and the latch's static input stage are taken in their operating
* point at each threshold, with the latch clock low.

.include bench/array_loaded.inc

* ------------------------------------------------------------------------------
* Latch input stage
* ------------------------------------------------------------------------------

* A copy of kf_latch with its own inputs, set to the common level of the
* measured outputs, gives the input stage's noise referred to its input.
vlatchcm  LCM   0     0.95
vlatchd   LINP  LCM   0      ac 1
vlatchn   LINN  LCM   0
vlatchclk LCLK  0     0
xlatch    VDDA  0     LCLK   LINP  LINN  LQ  LQB  kf_latch

* ------------------------------------------------------------------------------
* Noise at each threshold
* ------------------------------------------------------------------------------

.control
* Values that must outlive an analysis are kept as variables, because each
* analysis makes a new current plot.
let k = 1
while k le 31
  let latch = k - 1
  let level = th$&k
  alter vin dc = $&level
  op
  let common = (v(op$&latch) + v(on$&latch)) / 2
  set common = "$&common"
  noise v(op$&latch, on$&latch) vin dec 20 100k 100g
  set array_noise = "$&onoise_total"
  alter vlatchcm dc = $common
  noise v(xlatch.dp, xlatch.dn) vlatchd dec 20 100k 100g
  set stage_total = "$&onoise_total"
  setplot previous
  let stage_gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
  echo "noise $&k $common $array_noise $stage_total $&stage_gain"
  setplot const
  let k = k + 1
end
.endc

.end
