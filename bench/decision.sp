* decision: latch decision time at half an LSB of overdrive
* ==============================================================================
* decision.sp  T(16) slice decision time, both polarities
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda     VDDA   0      {vdd}

vrefp    REFPS  0      1.04375
rrefp    REFPS  VREFP  10
vrefn    REFNS  0      0.64375
rrefn    REFNS  VREFN  10

* bias current, 50 uA sunk by the array
ibias    VDDA   IBIAS  50u
rbias    VDDA   IBIAS  1meg

* ------------------------------------------------------------------------------
* Input and clock
* ------------------------------------------------------------------------------

* VINS is set by the search below. The step source stays at zero until the
* timed run, where it alternates half an LSB about the transition.
vin      VINS   VSTEP  0.84375
vstep    VSTEP  0      pulse(0 0 1n 20p 20p 2.48n 5n)
rin      VINS   VIN    10

* 400 MHz, 50 ohm source, 50 ps edges
vclk     CLKS   0      pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk     CLKS   CLK    50

xclock   VDDA   0      CLK    CLKL   CLKD   kf_clkbuf

* estimated clock spine along the array, latch pins at its far end
cwclkl   CLKL   0      150f
rwclk    CLKL   CLKM   25
cwclkm   CLKM   0      150f

* encoder clock pin and its wiring
cwclkd   CLKD   0      40f

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xarray   VDDA 0 VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ kf_array

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------

* slice: T(14) to T(18), T(16) measured
xl17  VDDA 0 CLKM OP17  ON17  Q17  QB17  kf_latch
xl16  VDDA 0 CLKM OP16  ON16  Q16  QB16  kf_latch
xl15  VDDA 0 CLKM OP15  ON15  Q15  QB15  kf_latch
xl14  VDDA 0 CLKM OP14  ON14  Q14  QB14  kf_latch
xl13  VDDA 0 CLKM OP13  ON13  Q13  QB13  kf_latch

* clock and input load of the other 26 latches
xl30  VDDA 0 CLKM OP30  ON30  Q30  QB30  kf_latch
xl29  VDDA 0 CLKM OP29  ON29  Q29  QB29  kf_latch
xl28  VDDA 0 CLKM OP28  ON28  Q28  QB28  kf_latch
xl27  VDDA 0 CLKM OP27  ON27  Q27  QB27  kf_latch
xl26  VDDA 0 CLKM OP26  ON26  Q26  QB26  kf_latch
xl25  VDDA 0 CLKM OP25  ON25  Q25  QB25  kf_latch
xl24  VDDA 0 CLKM OP24  ON24  Q24  QB24  kf_latch
xl23  VDDA 0 CLKM OP23  ON23  Q23  QB23  kf_latch
xl22  VDDA 0 CLKM OP22  ON22  Q22  QB22  kf_latch
xl21  VDDA 0 CLKM OP21  ON21  Q21  QB21  kf_latch
xl20  VDDA 0 CLKM OP20  ON20  Q20  QB20  kf_latch
xl19  VDDA 0 CLKM OP19  ON19  Q19  QB19  kf_latch
xl18  VDDA 0 CLKM OP18  ON18  Q18  QB18  kf_latch
xl12  VDDA 0 CLKM OP12  ON12  Q12  QB12  kf_latch
xl11  VDDA 0 CLKM OP11  ON11  Q11  QB11  kf_latch
xl10  VDDA 0 CLKM OP10  ON10  Q10  QB10  kf_latch
xl9   VDDA 0 CLKM OP9   ON9   Q9   QB9   kf_latch
xl8   VDDA 0 CLKM OP8   ON8   Q8   QB8   kf_latch
xl7   VDDA 0 CLKM OP7   ON7   Q7   QB7   kf_latch
xl6   VDDA 0 CLKM OP6   ON6   Q6   QB6   kf_latch
xl5   VDDA 0 CLKM OP5   ON5   Q5   QB5   kf_latch
xl4   VDDA 0 CLKM OP4   ON4   Q4   QB4   kf_latch
xl3   VDDA 0 CLKM OP3   ON3   Q3   QB3   kf_latch
xl2   VDDA 0 CLKM OP2   ON2   Q2   QB2   kf_latch
xl1   VDDA 0 CLKM OP1   ON1   Q1   QB1   kf_latch
xl0   VDDA 0 CLKM OP0   ON0   Q0   QB0   kf_latch

* estimated output wiring to the encoder
cwq30  Q30  0  10f
cwq29  Q29  0  10f
cwq28  Q28  0  10f
cwq27  Q27  0  10f
cwq26  Q26  0  10f
cwq25  Q25  0  10f
cwq24  Q24  0  10f
cwq23  Q23  0  10f
cwq22  Q22  0  10f
cwq21  Q21  0  10f
cwq20  Q20  0  10f
cwq19  Q19  0  10f
cwq18  Q18  0  10f
cwq17  Q17  0  10f
cwq16  Q16  0  10f
cwq15  Q15  0  10f
cwq14  Q14  0  10f
cwq13  Q13  0  10f
cwq12  Q12  0  10f
cwq11  Q11  0  10f
cwq10  Q10  0  10f
cwq9   Q9   0  10f
cwq8   Q8   0  10f
cwq7   Q7   0  10f
cwq6   Q6   0  10f
cwq5   Q5   0  10f
cwq4   Q4   0  10f
cwq3   Q3   0  10f
cwq2   Q2   0  10f
cwq1   Q1   0  10f
cwq0   Q0   0  10f

* ------------------------------------------------------------------------------
* Transition
* ------------------------------------------------------------------------------

* Same search as the offset bench, on nominal devices, so the window is
* 8 mV either side of mid-scale and eight steps leave 0.06 mV of it.
.control
save v(q15) v(qb15) v(vin) v(clkm) v(vdda) v(op15) v(on15)
let lo = 0.83575
let hi = 0.85175
let half = 0
let votes = 0
let trip = 0
let above = 0
let below = 0
let step = 0
while step < 8
  let mid = (lo + hi) / 2
  alter vin dc = $&mid
  tran 5p 7.8n
  meas tran q1 find v(q15) at=2.75n
  meas tran q2 find v(q15) at=5.25n
  meas tran q3 find v(q15) at=7.75n
  let half = v(vdda)[0] / 2
  let votes = (q1 gt half) + (q2 gt half) + (q3 gt half)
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
  tran 2p 10.3n
  meas tran edge2 when v(clkm)=$&half rise=3
  meas tran edge3 when v(clkm)=$&half rise=4
  meas tran qrise trig v(clkm) val=$&half rise=3 targ v(q15) val=$&half rise=1 td=$&edge2
  meas tran qbfall trig v(clkm) val=$&half rise=3 targ v(qb15) val=$&half fall=1 td=$&edge2
  meas tran qfall trig v(clkm) val=$&half rise=4 targ v(q15) val=$&half fall=1 td=$&edge3
  meas tran qbrise trig v(clkm) val=$&half rise=4 targ v(qb15) val=$&half rise=1 td=$&edge3
  meas tran vinabove find v(vin) at=$&edge2
  meas tran vinbelow find v(vin) at=$&edge3
  meas tran posabove find v(op15) at=$&edge2
  meas tran negabove find v(on15) at=$&edge2
  meas tran posbelow find v(op15) at=$&edge3
  meas tran negbelow find v(on15) at=$&edge3
  let above_ns = ((qrise ge qbfall) * qrise + (qrise lt qbfall) * qbfall) * 1e9
  let below_ns = ((qfall ge qbrise) * qfall + (qfall lt qbrise) * qbrise) * 1e9
  let delay = (above_ns ge below_ns) * above_ns + (above_ns lt below_ns) * below_ns
  let fastest = (above_ns ge below_ns) * below_ns + (above_ns lt below_ns) * above_ns
  let over_above = (vinabove - trip) * 1000
  let over_below = (trip - vinbelow) * 1000
  let overdrive = (over_above le over_below) * over_above + (over_above gt over_below) * over_below
  let input_above = (posabove - negabove) * 1000
  let input_below = (negbelow - posbelow) * 1000
  let latch_input = (input_above le input_below) * input_above + (input_above gt input_below) * input_below
  echo "delay_ns = $&delay"
  echo "fastest_ns = $&fastest"
  echo "overdrive_mv = $&overdrive"
  echo "latch_input_mv = $&latch_input"
else
  echo "transition outside the search window"
end
.endc

.end
