* latch_offsets: input offset of each of 31 latches by bisection
* ==============================================================================
* latch_offsets.sp  latch offsets for the model's mismatch run
* ==============================================================================
* Each kf_latch has its own differential input about a common level of
* 0.88 V, the middle of the preamplifier outputs' range at balance (0.80 V
* to 0.95 V from tt to the top tap). The clock buffer drives all 31, as in
* the converter.

vdda     VDDA   0      {vdd}
vclk     CLKS   0      pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk     CLKS   CLK    50
xclock   VDDA   0      CLK    CLKL   CLKD   kf_clkbuf
cwclkd   CLKD   0      40f
vcommon  LCM    0      0.88

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------

vd0   INP0   LCM    0
xl0    VDDA   0      CLKL   INP0   LCM    Q0   QB0   kf_latch
vd1   INP1   LCM    0
xl1    VDDA   0      CLKL   INP1   LCM    Q1   QB1   kf_latch
vd2   INP2   LCM    0
xl2    VDDA   0      CLKL   INP2   LCM    Q2   QB2   kf_latch
vd3   INP3   LCM    0
xl3    VDDA   0      CLKL   INP3   LCM    Q3   QB3   kf_latch
vd4   INP4   LCM    0
xl4    VDDA   0      CLKL   INP4   LCM    Q4   QB4   kf_latch
vd5   INP5   LCM    0
xl5    VDDA   0      CLKL   INP5   LCM    Q5   QB5   kf_latch
vd6   INP6   LCM    0
xl6    VDDA   0      CLKL   INP6   LCM    Q6   QB6   kf_latch
vd7   INP7   LCM    0
xl7    VDDA   0      CLKL   INP7   LCM    Q7   QB7   kf_latch
vd8   INP8   LCM    0
xl8    VDDA   0      CLKL   INP8   LCM    Q8   QB8   kf_latch
vd9   INP9   LCM    0
xl9    VDDA   0      CLKL   INP9   LCM    Q9   QB9   kf_latch
vd10  INP10  LCM    0
xl10   VDDA   0      CLKL   INP10  LCM    Q10  QB10  kf_latch
vd11  INP11  LCM    0
xl11   VDDA   0      CLKL   INP11  LCM    Q11  QB11  kf_latch
vd12  INP12  LCM    0
xl12   VDDA   0      CLKL   INP12  LCM    Q12  QB12  kf_latch
vd13  INP13  LCM    0
xl13   VDDA   0      CLKL   INP13  LCM    Q13  QB13  kf_latch
vd14  INP14  LCM    0
xl14   VDDA   0      CLKL   INP14  LCM    Q14  QB14  kf_latch
vd15  INP15  LCM    0
xl15   VDDA   0      CLKL   INP15  LCM    Q15  QB15  kf_latch
vd16  INP16  LCM    0
xl16   VDDA   0      CLKL   INP16  LCM    Q16  QB16  kf_latch
vd17  INP17  LCM    0
xl17   VDDA   0      CLKL   INP17  LCM    Q17  QB17  kf_latch
vd18  INP18  LCM    0
xl18   VDDA   0      CLKL   INP18  LCM    Q18  QB18  kf_latch
vd19  INP19  LCM    0
xl19   VDDA   0      CLKL   INP19  LCM    Q19  QB19  kf_latch
vd20  INP20  LCM    0
xl20   VDDA   0      CLKL   INP20  LCM    Q20  QB20  kf_latch
vd21  INP21  LCM    0
xl21   VDDA   0      CLKL   INP21  LCM    Q21  QB21  kf_latch
vd22  INP22  LCM    0
xl22   VDDA   0      CLKL   INP22  LCM    Q22  QB22  kf_latch
vd23  INP23  LCM    0
xl23   VDDA   0      CLKL   INP23  LCM    Q23  QB23  kf_latch
vd24  INP24  LCM    0
xl24   VDDA   0      CLKL   INP24  LCM    Q24  QB24  kf_latch
vd25  INP25  LCM    0
xl25   VDDA   0      CLKL   INP25  LCM    Q25  QB25  kf_latch
vd26  INP26  LCM    0
xl26   VDDA   0      CLKL   INP26  LCM    Q26  QB26  kf_latch
vd27  INP27  LCM    0
xl27   VDDA   0      CLKL   INP27  LCM    Q27  QB27  kf_latch
vd28  INP28  LCM    0
xl28   VDDA   0      CLKL   INP28  LCM    Q28  QB28  kf_latch
vd29  INP29  LCM    0
xl29   VDDA   0      CLKL   INP29  LCM    Q29  QB29  kf_latch
vd30  INP30  LCM    0
xl30   VDDA   0      CLKL   INP30  LCM    Q30  QB30  kf_latch

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------

* One conversion a step is enough, because the run has no noise. Eight steps
* leave 0.125 mV of a 32 mV window at the latch input.
.control
let low = vector(31) * 0 - 0.016
let high = vector(31) * 0 + 0.016
let step = 0
while step < 8
  let k = 0
  while k < 31
    let mid = (low[k] + high[k]) / 2
    alter vd$&k dc = $&mid
    let k = k + 1
  end
  tran 20p 2.8n
  let half = v(vdda)[0] / 2
  let k = 0
  while k < 31
    meas tran decided find v(q$&k) at=2.75n
    let mid = (low[k] + high[k]) / 2
    if decided gt half
      let high[k] = mid
    else
      let low[k] = mid
    end
    let k = k + 1
  end
  let step = step + 1
end
let k = 0
while k < 31
  let offset = (low[k] + high[k]) / 2
  echo "offset $&k $&offset"
  let k = k + 1
end
.endc

.end
