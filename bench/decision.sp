* decision: latch decision time at half an LSB of overdrive
* ==============================================================================
* decision.sp  slice decision time, both polarities
* ==============================================================================

* Interpolated slices near the top see the least latch input at the
* sampling edge. On the extracted array T(29) is the slowest, 0.835 ns
* against 0.833 ns for T(31) (slow_cold, 125 C, signoff sim on the array
* with graded strings, design notes 5.8). make decisions runs T(16), T(29),
* T(30) and T(31) from the same deck.
.param slice = 29
.csparam slice = {slice}

.include bench/slice.inc

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* VINS is set by the search below. The step source stays at zero until the
* timed run, where it alternates half an LSB about the transition.
vin      VINS   VSTEP  0.84375
vstep    VSTEP  0      pulse(0 0 1n 20p 20p 2.48n 5n)
rin      VINS   VIN    10

* ------------------------------------------------------------------------------
* Transition
* ------------------------------------------------------------------------------

* Same search as the offset bench, in one transient with the first
* conversion not judged, on nominal devices, so the window is 8 mV either
* side of the nominal place and eight steps leave 0.0625 mV of it.

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
let latch = slice - 1
save v(q$&latch) v(qb$&latch) v(xl{$&latch}.outp) v(xl{$&latch}.outn)
+    v(vin) v(clkm) v(clkd) v(vdda) v(vssa) v(op$&latch) v(on$&latch)
let steps = 8
let checks = vector(5)
let checks[0] = 0.3n
let checks[1] = 0.55n
let checks[2] = 0.8n
let checks[3] = 1.05n
let checks[4] = 1.15n
let nominal = 0.64375 + slice * 0.0125
let lo = nominal - 0.008
let hi = nominal + 0.008
let mid = (lo + hi) / 2
let trip = 0
let half = 0
let above = 0
let below = 0
let step = 0
let check = 0
alter vin dc = $&mid

stop when time > 0.9n
tran 20p 25.3n 0 100p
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
meas tran fall1 when v(clkm)=$&half fall=1

* ------------------------------------------------------------------------------
* Timed conversions
* ------------------------------------------------------------------------------

* VIN starts half an LSB above the transition and changes sign at every
* falling edge of the latch clock, so both SR outputs switch in every
* conversion. Conversions 2 (above) and 3 (below) are measured.
if (above gt 0) and (below gt 0)
  let trip = (lo + hi) / 2
  let swing = 6.25m
  let nswing = -swing
  alter vin dc = $&trip
  alter @vstep[pulse] = [ $&swing $&nswing $&fall1 20p 20p 2.48n 5n ]
  * A 5 ps step limit here gave 0.8519 ns against 0.8521 ns at 2 ps
  * (slow_cold, 125 C), at 85 % of the CPU time
  tran 5p 10.3n
  meas tran edge2 when v(clkm)=$&half rise=3
  meas tran edge3 when v(clkm)=$&half rise=4
  meas tran qrise trig v(clkm) val=$&half rise=3 targ v(q$&latch) val=$&half rise=1 td=$&edge2
  meas tran qbfall trig v(clkm) val=$&half rise=3 targ v(qb$&latch) val=$&half fall=1 td=$&edge2
  meas tran qfall trig v(clkm) val=$&half rise=4 targ v(q$&latch) val=$&half fall=1 td=$&edge3
  meas tran qbrise trig v(clkm) val=$&half rise=4 targ v(qb$&latch) val=$&half rise=1 td=$&edge3
  * the encoder's clock: its CLKD edge of the same conversion, for the
  * encoder flow's largest THERM input delay
  meas tran clkd2 when v(clkd)=$&half rise=3
  meas tran clkd3 when v(clkd)=$&half rise=4
  meas tran vinabove find v(vin) at=$&edge2
  meas tran vinbelow find v(vin) at=$&edge3
  meas tran posabove find v(op$&latch) at=$&edge2
  meas tran negabove find v(on$&latch) at=$&edge2
  meas tran posbelow find v(op$&latch) at=$&edge3
  meas tran negbelow find v(on$&latch) at=$&edge3
  let above_ns = ((qrise ge qbfall) * qrise + (qrise lt qbfall) * qbfall) * 1e9
  let below_ns = ((qfall ge qbrise) * qfall + (qfall lt qbrise) * qbrise) * 1e9
  let delay = (above_ns ge below_ns) * above_ns + (above_ns lt below_ns) * below_ns
  let fastest = (above_ns ge below_ns) * below_ns + (above_ns lt below_ns) * above_ns
  let above_clkd = above_ns + (edge2 - clkd2) * 1e9
  let below_clkd = below_ns + (edge3 - clkd3) * 1e9
  let delay_clkd = (above_clkd ge below_clkd) * above_clkd + (above_clkd lt below_clkd) * below_clkd
  let over_above = (vinabove - trip) * 1000
  let over_below = (trip - vinbelow) * 1000
  let overdrive = (over_above le over_below) * over_above + (over_above gt over_below) * over_below
  let input_above = (posabove - negabove) * 1000
  let input_below = (negbelow - posbelow) * 1000
  let latch_input = (input_above le input_below) * input_above + (input_above gt input_below) * input_below
  echo "delay_ns = $&delay"
  echo "fastest_ns = $&fastest"
  echo "delay_clkd_ns = $&delay_clkd"
  echo "overdrive_mv = $&overdrive"
  echo "latch_input_mv = $&latch_input"
else
  echo "transition outside the search window"
end
.endc

.end
