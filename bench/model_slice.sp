* model_slice: transition of one slice under a droop, by its own decisions
* ==============================================================================
* model_slice.sp  slice timing for the behavioural model
* ==============================================================================
* The caller sets the parameters slice (k of T(k)), droop_level (the edge
* level at which the array run puts its transition under the droop),
* window, droops and tstop, drives node VSHAPE with the droop shapes and
* includes the cells ahead of this deck.

.csparam slice       = {slice}
.csparam droop_level = {droop_level}
.csparam window      = {window}
.csparam droops      = {droops}
.csparam tstop       = {tstop}

.include bench/slice.inc

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* VIN is the held level of vlevel plus the shape. Conversion 0 holds VIN at
* the start of the first droop. Droop n falls at 50 mV/ns through the
* sampling edge of conversion 2n - 1 and is bisected on its edge level, and
* each later droop follows a conversion held at its start.
vlevel   VINS    VSHAPE {droop_level}
rin      VINS    VIN    10

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The run stops 0.9 ns after each droop's clock edge, reads its decision
* from the StrongARM outputs before the shape moves on, sets the next edge
* level and clears the breakpoint before it resumes. Under the droop the
* overdrive grows after the edge, so a decision is far along by then.

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
let latch = slice - 1
set cell = "xl$&latch"
save v(clkm) v(vin) v(vdda) v(vssa) v({$cell}.outp) v({$cell}.outn) v(op$&latch) v(on$&latch)

let low = droop_level - window
let high = droop_level + window
let level = droop_level
let split = 0
let n = 0

stop when time > 1.4n
tran 20p $&tstop
while n < droops
  * decision of droop n, then the edge level of droop n + 1
  let last = length(time) - 1
  let split = v({$cell}.outp)[last] - v({$cell}.outn)[last]
  if n > 0
    if split gt 0
      let high = level
    else
      let low = level
    end
    echo "droop $&n $&level $&split"
  end
  let level = (low + high) / 2
  alter vlevel dc = $&level
  delete all
  let n = n + 1
  let next = 0.3n + (2 * n - 1) * 2.5n + 1.1n
  stop when time > $&next
  resume
end
let last = length(time) - 1
let split = v({$cell}.outp)[last] - v({$cell}.outn)[last]
echo "droop $&n $&level $&split"

set wr_singlescale
set wr_vecnames
let clkm = v(clkm)
let vin = v(vin)
let vdda = v(vdda)
let vssa = v(vssa)
let latch_input = v(op$&latch) - v(on$&latch)
wrdata model_slice.dat clkm vin vdda vssa latch_input
.endc

.end
