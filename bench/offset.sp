* offset: input-referred offset of one preamplifier-latch slice
* ==============================================================================
* offset.sp  slice transition by bisection in one transient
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

* Every conversion after the first is one bisection step, and VIN moves
* between conversions of one transient. A step is decided by the StrongARM
* outputs of the slice: once they are half a swing apart, checked 0.3 ns to
* 1.05 ns after the clock edge at the latch pins, or else by their sign
* 1.15 ns after it, just before the reset edge. Q is not read, because an SR
* latch whose StrongARM has not resolved by the reset edge keeps the last
* decision. VIN moves as soon as the step is decided, while the equalizer
* still holds the latch inputs together. Between 2 % and 4 % of an early
* move is still left in the latch input stage at the next sampling edge,
* against 14 % to 16 % for a move after the reset edge (design notes 10.3),
* so it can turn a decision
* only for a threshold that close to the new level. A late decision means
* that the threshold lies close to the old level, and the late move then
* cannot turn the next one.
* The window is 16 mV either side of the nominal place (6.4 sigma at the
* 2.5 mV limit), and seven steps leave 0.25 mV of it. Over the sign-off's
* 60 samples the sigma of seven steps lay within 0.01 mV of nine steps'
* (design notes 10.6). The nominal place is the midpoint of the two taps
* around T(k), or the tap itself for even k.

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
let latch = slice - 1
let low_tap = floor(slice / 2)
let high_tap = ceil(slice / 2)
save v(clkm) v(xl{$&latch}.outp) v(xl{$&latch}.outn)
+    v(vdda) v(vssa) v(vrefp) v(xarray.tap$&low_tap)
if high_tap lt 16
  save v(xarray.tap$&high_tap)
end
let steps = 7
let checks = vector(5)
let checks[0] = 0.3n
let checks[1] = 0.55n
let checks[2] = 0.8n
let checks[3] = 1.05n
let checks[4] = 1.15n
let nominal = 0.64375 + slice * 0.0125
let lo = nominal - 0.016
let hi = nominal + 0.016
let mid = (lo + hi) / 2
let half = 0
let above = 0
let below = 0
let step = 0
let check = 0
alter vin dc = $&mid

* The first stop finds the clock edge at the latch pins. The first
* conversion is not judged: it starts from the operating point, where the
* latch inputs hold their DC values, well above what they reach before any
* later sampling edge. A 100 ps step limit made the same decisions as 20 ps
* on nominal devices and over five seeds at typical (design notes 10.3).
* The run ends after the lead-in and the steps.
let tstop = 0.3n + (steps + 2) * 2.5n
stop when time > 0.9n
tran 20p $&tstop 0 100p
delete all
let half = v(vssa)[0] + (v(vdda)[0] - v(vssa)[0]) / 2
meas tran edge when v(clkm)=$&half rise=1
let edge = edge + 2.5n
let reading = edge + checks[0]
stop when time > $&reading
resume

while step < steps
  delete all
  let vote = -1
  meas tran outp find v(xl{$&latch}.outp) at=$&reading
  meas tran outn find v(xl{$&latch}.outn) at=$&reading
  if (abs(outp - outn) gt half) or (check eq 4)
    let vote = outp gt outn
  end

  if vote lt 0
    let check = check + 1
  else
    if vote gt 0
      let hi = mid
      let above = above + 1
    else
      let lo = mid
      let below = below + 1
    end
    let after = checks[check] * 1e9
    echo step $&step vin $&mid vote $&vote read $&after ns after the edge
    let mid = (lo + hi) / 2
    let step = step + 1
    let check = 0
    let edge = edge + 2.5n
    alter vin dc = $&mid
  end

  if step < steps
    let reading = edge + checks[check]
    stop when time > $&reading
    resume
  end
end

let lower = v(xarray.tap$&low_tap)[0]
if high_tap lt 16
  let upper = v(xarray.tap$&high_tap)[0]
else
  let upper = v(vrefp)[0]
end
let place = (lower + upper) / 2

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
