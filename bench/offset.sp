* offset: input-referred offset of one preamplifier-latch slice
* ==============================================================================
* offset.sp  slice transition by bisection
* ==============================================================================

* The graded loads leave the top slices the least gain, so the latch offset
* counts most there, and most at the interpolated T(29), whose node has the
* least time to settle before sampling. On the extracted array with graded
* strings T(29) has the largest sigma, 2.17 mV against 2.15 mV at T(30)
* (typical, 30 seeds, design notes 5.8). make offsets runs T(16), T(29),
* T(30) and T(31) from the same deck.
.param slice = 29
.csparam slice = {slice}

.include bench/slice.inc

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* VINS is set by the search below
vin      VINS   0      0.84375
rin      VINS   VIN    10

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------

* Each step starts from the operating point, in which the SR latches may sit
* between states. The decision is the majority of three conversions, the
* slice's Q sampled at the end of each reset phase. A breakpoint (stop when,
* cleared by delete all) halts the run after two, which decide the step
* where they agree; only where they disagree does the run go on to the
* third (about a fifth of the steps in the CI run of commit b49fab9).
* The window is 16 mV either side of the nominal place (6.4 sigma at the
* 2.5 mV limit); six steps leave 0.5 mV of it, 0.14 mV rms on each sample.
* Cut to six steps, the 60 samples of that run gave sigmas within 0.03 mV
* of seven. One sample of it took 57 CPU-s this way against 98 CPU-s with
* seven steps of three whole conversions, and made the same decisions.
* The nominal place is the midpoint of the two taps around T(k), or the tap
* itself for even k. A 20 ps step limit gave the same offsets as 5 ps at two
* thirds of the CPU time.
.control
let latch = slice - 1
let low_tap = floor(slice / 2)
let high_tap = ceil(slice / 2)
save v(q$&latch) v(vdda) v(vssa) v(vrefp) v(xarray.tap$&low_tap)
if high_tap lt 16
  save v(xarray.tap$&high_tap)
end
let nominal = 0.64375 + slice * 0.0125
let lo = nominal - 0.016
let hi = nominal + 0.016
let place = 0
let half = 0
let votes = 0
let above = 0
let below = 0
let step = 0
while step < 6
  let mid = (lo + hi) / 2
  alter vin dc = $&mid
  stop when time > 5.3e-9
  tran 20p 7.8n
  delete all
  meas tran q1 find v(q$&latch) at=2.75n
  meas tran q2 find v(q$&latch) at=5.25n
  let half = v(vssa)[0] + (v(vdda)[0] - v(vssa)[0]) / 2
  let votes = (q1 gt half) + (q2 gt half)
  if votes eq 1
    resume
    meas tran q3 find v(q$&latch) at=7.75n
    let votes = votes + (q3 gt half)
  end
  let lower = v(xarray.tap$&low_tap)[0]
  if high_tap lt 16
    let upper = v(xarray.tap$&high_tap)[0]
  else
    let upper = v(vrefp)[0]
  end
  let place = (lower + upper) / 2
  if votes ge 2
    let hi = mid
    let above = above + 1
  else
    let lo = mid
    let below = below + 1
  end
  echo step $&step vin $&mid votes $&votes
  let step = step + 1
end

* A window that never saw both outcomes did not bracket the transition, so no
* figure is printed and the run fails.
if (above gt 0) and (below gt 0)
  let offset = ((lo + hi) / 2 - place) * 1000
  echo "slice T($&slice)"
  echo "offset_mv = $&offset"
else
  echo "transition outside the search window"
end
.endc

.end
