* latch_offsets: input offset, decision delays and deadline of 31 latches behind their array sources
* ==============================================================================
* latch_offsets.sp  latch offsets and regeneration for the behavioural model
* ==============================================================================
* The caller sets common1 to common31 (each latch's input level in the
* converter at its transition, V), source1 to source31 (the array's
* differential output resistance there, ohm), steps, late and tstop, and
* includes the cells ahead of this deck. Each input is driven through half that
* resistance. The supplies and the clock buffer are those of the converter,
* and the clock buffer drives all 31 latches at their pins, as in kf_adc.

.csparam steps = {steps}
.csparam late  = {late}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vsupply  SUPPLY  0      {vdd}
rsupply  SUPPLY  VDDA   0.5
csupply  VDDA    0      200p
rground  VSSA    0      0.5
cground  VSSA    0      200p

vclock   CLKS    0      pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclock   CLKS    CLK    50
xclock   VDDA    VSSA   CLK    CLKL   CLKD   kf_clkbuf
cwclkd   CLKD    VSSA   40f

* ------------------------------------------------------------------------------
* Latches behind their sources
* ------------------------------------------------------------------------------
vp0   SP0   0      {common1}
rp0   SP0   INP0   {source1 / 2}
vn0   SN0   0      {common1}
rn0   SN0   INN0   {source1 / 2}
xl0   VDDA VSSA CLKL INP0   INN0   Q0   QB0   kf_latch
cwq0   Q0   VSSA  10f

vp1   SP1   0      {common2}
rp1   SP1   INP1   {source2 / 2}
vn1   SN1   0      {common2}
rn1   SN1   INN1   {source2 / 2}
xl1   VDDA VSSA CLKL INP1   INN1   Q1   QB1   kf_latch
cwq1   Q1   VSSA  10f

vp2   SP2   0      {common3}
rp2   SP2   INP2   {source3 / 2}
vn2   SN2   0      {common3}
rn2   SN2   INN2   {source3 / 2}
xl2   VDDA VSSA CLKL INP2   INN2   Q2   QB2   kf_latch
cwq2   Q2   VSSA  10f

vp3   SP3   0      {common4}
rp3   SP3   INP3   {source4 / 2}
vn3   SN3   0      {common4}
rn3   SN3   INN3   {source4 / 2}
xl3   VDDA VSSA CLKL INP3   INN3   Q3   QB3   kf_latch
cwq3   Q3   VSSA  10f

vp4   SP4   0      {common5}
rp4   SP4   INP4   {source5 / 2}
vn4   SN4   0      {common5}
rn4   SN4   INN4   {source5 / 2}
xl4   VDDA VSSA CLKL INP4   INN4   Q4   QB4   kf_latch
cwq4   Q4   VSSA  10f

vp5   SP5   0      {common6}
rp5   SP5   INP5   {source6 / 2}
vn5   SN5   0      {common6}
rn5   SN5   INN5   {source6 / 2}
xl5   VDDA VSSA CLKL INP5   INN5   Q5   QB5   kf_latch
cwq5   Q5   VSSA  10f

vp6   SP6   0      {common7}
rp6   SP6   INP6   {source7 / 2}
vn6   SN6   0      {common7}
rn6   SN6   INN6   {source7 / 2}
xl6   VDDA VSSA CLKL INP6   INN6   Q6   QB6   kf_latch
cwq6   Q6   VSSA  10f

vp7   SP7   0      {common8}
rp7   SP7   INP7   {source8 / 2}
vn7   SN7   0      {common8}
rn7   SN7   INN7   {source8 / 2}
xl7   VDDA VSSA CLKL INP7   INN7   Q7   QB7   kf_latch
cwq7   Q7   VSSA  10f

vp8   SP8   0      {common9}
rp8   SP8   INP8   {source9 / 2}
vn8   SN8   0      {common9}
rn8   SN8   INN8   {source9 / 2}
xl8   VDDA VSSA CLKL INP8   INN8   Q8   QB8   kf_latch
cwq8   Q8   VSSA  10f

vp9   SP9   0      {common10}
rp9   SP9   INP9   {source10 / 2}
vn9   SN9   0      {common10}
rn9   SN9   INN9   {source10 / 2}
xl9   VDDA VSSA CLKL INP9   INN9   Q9   QB9   kf_latch
cwq9   Q9   VSSA  10f

vp10  SP10  0      {common11}
rp10  SP10  INP10  {source11 / 2}
vn10  SN10  0      {common11}
rn10  SN10  INN10  {source11 / 2}
xl10  VDDA VSSA CLKL INP10  INN10  Q10  QB10  kf_latch
cwq10  Q10  VSSA  10f

vp11  SP11  0      {common12}
rp11  SP11  INP11  {source12 / 2}
vn11  SN11  0      {common12}
rn11  SN11  INN11  {source12 / 2}
xl11  VDDA VSSA CLKL INP11  INN11  Q11  QB11  kf_latch
cwq11  Q11  VSSA  10f

vp12  SP12  0      {common13}
rp12  SP12  INP12  {source13 / 2}
vn12  SN12  0      {common13}
rn12  SN12  INN12  {source13 / 2}
xl12  VDDA VSSA CLKL INP12  INN12  Q12  QB12  kf_latch
cwq12  Q12  VSSA  10f

vp13  SP13  0      {common14}
rp13  SP13  INP13  {source14 / 2}
vn13  SN13  0      {common14}
rn13  SN13  INN13  {source14 / 2}
xl13  VDDA VSSA CLKL INP13  INN13  Q13  QB13  kf_latch
cwq13  Q13  VSSA  10f

vp14  SP14  0      {common15}
rp14  SP14  INP14  {source15 / 2}
vn14  SN14  0      {common15}
rn14  SN14  INN14  {source15 / 2}
xl14  VDDA VSSA CLKL INP14  INN14  Q14  QB14  kf_latch
cwq14  Q14  VSSA  10f

vp15  SP15  0      {common16}
rp15  SP15  INP15  {source16 / 2}
vn15  SN15  0      {common16}
rn15  SN15  INN15  {source16 / 2}
xl15  VDDA VSSA CLKL INP15  INN15  Q15  QB15  kf_latch
cwq15  Q15  VSSA  10f

vp16  SP16  0      {common17}
rp16  SP16  INP16  {source17 / 2}
vn16  SN16  0      {common17}
rn16  SN16  INN16  {source17 / 2}
xl16  VDDA VSSA CLKL INP16  INN16  Q16  QB16  kf_latch
cwq16  Q16  VSSA  10f

vp17  SP17  0      {common18}
rp17  SP17  INP17  {source18 / 2}
vn17  SN17  0      {common18}
rn17  SN17  INN17  {source18 / 2}
xl17  VDDA VSSA CLKL INP17  INN17  Q17  QB17  kf_latch
cwq17  Q17  VSSA  10f

vp18  SP18  0      {common19}
rp18  SP18  INP18  {source19 / 2}
vn18  SN18  0      {common19}
rn18  SN18  INN18  {source19 / 2}
xl18  VDDA VSSA CLKL INP18  INN18  Q18  QB18  kf_latch
cwq18  Q18  VSSA  10f

vp19  SP19  0      {common20}
rp19  SP19  INP19  {source20 / 2}
vn19  SN19  0      {common20}
rn19  SN19  INN19  {source20 / 2}
xl19  VDDA VSSA CLKL INP19  INN19  Q19  QB19  kf_latch
cwq19  Q19  VSSA  10f

vp20  SP20  0      {common21}
rp20  SP20  INP20  {source21 / 2}
vn20  SN20  0      {common21}
rn20  SN20  INN20  {source21 / 2}
xl20  VDDA VSSA CLKL INP20  INN20  Q20  QB20  kf_latch
cwq20  Q20  VSSA  10f

vp21  SP21  0      {common22}
rp21  SP21  INP21  {source22 / 2}
vn21  SN21  0      {common22}
rn21  SN21  INN21  {source22 / 2}
xl21  VDDA VSSA CLKL INP21  INN21  Q21  QB21  kf_latch
cwq21  Q21  VSSA  10f

vp22  SP22  0      {common23}
rp22  SP22  INP22  {source23 / 2}
vn22  SN22  0      {common23}
rn22  SN22  INN22  {source23 / 2}
xl22  VDDA VSSA CLKL INP22  INN22  Q22  QB22  kf_latch
cwq22  Q22  VSSA  10f

vp23  SP23  0      {common24}
rp23  SP23  INP23  {source24 / 2}
vn23  SN23  0      {common24}
rn23  SN23  INN23  {source24 / 2}
xl23  VDDA VSSA CLKL INP23  INN23  Q23  QB23  kf_latch
cwq23  Q23  VSSA  10f

vp24  SP24  0      {common25}
rp24  SP24  INP24  {source25 / 2}
vn24  SN24  0      {common25}
rn24  SN24  INN24  {source25 / 2}
xl24  VDDA VSSA CLKL INP24  INN24  Q24  QB24  kf_latch
cwq24  Q24  VSSA  10f

vp25  SP25  0      {common26}
rp25  SP25  INP25  {source26 / 2}
vn25  SN25  0      {common26}
rn25  SN25  INN25  {source26 / 2}
xl25  VDDA VSSA CLKL INP25  INN25  Q25  QB25  kf_latch
cwq25  Q25  VSSA  10f

vp26  SP26  0      {common27}
rp26  SP26  INP26  {source27 / 2}
vn26  SN26  0      {common27}
rn26  SN26  INN26  {source27 / 2}
xl26  VDDA VSSA CLKL INP26  INN26  Q26  QB26  kf_latch
cwq26  Q26  VSSA  10f

vp27  SP27  0      {common28}
rp27  SP27  INP27  {source28 / 2}
vn27  SN27  0      {common28}
rn27  SN27  INN27  {source28 / 2}
xl27  VDDA VSSA CLKL INP27  INN27  Q27  QB27  kf_latch
cwq27  Q27  VSSA  10f

vp28  SP28  0      {common29}
rp28  SP28  INP28  {source29 / 2}
vn28  SN28  0      {common29}
rn28  SN28  INN28  {source29 / 2}
xl28  VDDA VSSA CLKL INP28  INN28  Q28  QB28  kf_latch
cwq28  Q28  VSSA  10f

vp29  SP29  0      {common30}
rp29  SP29  INP29  {source30 / 2}
vn29  SN29  0      {common30}
rn29  SN29  INN29  {source30 / 2}
xl29  VDDA VSSA CLKL INP29  INN29  Q29  QB29  kf_latch
cwq29  Q29  VSSA  10f

vp30  SP30  0      {common31}
rp30  SP30  INP30  {source31 / 2}
vn30  SN30  0      {common31}
rn30  SN30  INN30  {source31 / 2}
xl30  VDDA VSSA CLKL INP30  INN30  Q30  QB30  kf_latch
cwq30  Q30  VSSA  10f
* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------

* One transient: the run stops 1.2 ns after each clock source edge, reads
* each latch's decision from its StrongARM outputs, moves its two sources to
* the middle of its new bracket and resumes, so the inputs settle through
* their resistance for 1.3 ns before the next edge, as the array outputs do
* after the equalizer lets them go. The window is 16 mV either side at the
* latch input; six steps leave 0.5 mV of it for the offsets. Steps beyond
* the offsets' six bring each latch to within microvolts of its balance,
* where its decisions come as late as the SR latch still takes them, or
* later. With late set, the StrongARM outputs are read 0.1 ns before the
* latch clock falls instead, so that slow decisions near balance have gone
* as far as they will, and the sources move 0.3 ns after it; and the first
* step, which starts from the operating point with no decision before it,
* is a lead-in that moves no bracket, since at slow_cold, 125 C its
* decision set a boundary that no later decision came back to. The latch input at each clock
* edge and the SR outputs are written out.

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
save v(clkl) v(clkd) v(vdda) v(vssa)
+ v(inp0) v(inn0) v(q0) v(qb0) v(inp1) v(inn1) v(q1) v(qb1) v(inp2) v(inn2) v(q2) v(qb2) v(inp3) v(inn3) v(q3) v(qb3)
+ v(inp4) v(inn4) v(q4) v(qb4) v(inp5) v(inn5) v(q5) v(qb5) v(inp6) v(inn6) v(q6) v(qb6) v(inp7) v(inn7) v(q7) v(qb7)
+ v(inp8) v(inn8) v(q8) v(qb8) v(inp9) v(inn9) v(q9) v(qb9) v(inp10) v(inn10) v(q10) v(qb10) v(inp11) v(inn11) v(q11) v(qb11)
+ v(inp12) v(inn12) v(q12) v(qb12) v(inp13) v(inn13) v(q13) v(qb13) v(inp14) v(inn14) v(q14) v(qb14) v(inp15) v(inn15) v(q15) v(qb15)
+ v(inp16) v(inn16) v(q16) v(qb16) v(inp17) v(inn17) v(q17) v(qb17) v(inp18) v(inn18) v(q18) v(qb18) v(inp19) v(inn19) v(q19) v(qb19)
+ v(inp20) v(inn20) v(q20) v(qb20) v(inp21) v(inn21) v(q21) v(qb21) v(inp22) v(inn22) v(q22) v(qb22) v(inp23) v(inn23) v(q23) v(qb23)
+ v(inp24) v(inn24) v(q24) v(qb24) v(inp25) v(inn25) v(q25) v(qb25) v(inp26) v(inn26) v(q26) v(qb26) v(inp27) v(inn27) v(q27) v(qb27)
+ v(inp28) v(inn28) v(q28) v(qb28) v(inp29) v(inn29) v(q29) v(qb29) v(inp30) v(inn30) v(q30) v(qb30)
save v(xl0.outp) v(xl0.outn) v(xl1.outp) v(xl1.outn) v(xl2.outp) v(xl2.outn) v(xl3.outp) v(xl3.outn) v(xl4.outp) v(xl4.outn)
+ v(xl5.outp) v(xl5.outn) v(xl6.outp) v(xl6.outn) v(xl7.outp) v(xl7.outn) v(xl8.outp) v(xl8.outn) v(xl9.outp) v(xl9.outn)
+ v(xl10.outp) v(xl10.outn) v(xl11.outp) v(xl11.outn) v(xl12.outp) v(xl12.outn) v(xl13.outp) v(xl13.outn) v(xl14.outp) v(xl14.outn)
+ v(xl15.outp) v(xl15.outn) v(xl16.outp) v(xl16.outn) v(xl17.outp) v(xl17.outn) v(xl18.outp) v(xl18.outn) v(xl19.outp) v(xl19.outn)
+ v(xl20.outp) v(xl20.outn) v(xl21.outp) v(xl21.outn) v(xl22.outp) v(xl22.outn) v(xl23.outp) v(xl23.outn) v(xl24.outp) v(xl24.outn)
+ v(xl25.outp) v(xl25.outn) v(xl26.outp) v(xl26.outn) v(xl27.outp) v(xl27.outn) v(xl28.outp) v(xl28.outn) v(xl29.outp) v(xl29.outn)
+ v(xl30.outp) v(xl30.outn)
let low = vector(31) * 0 - 0.016
let high = vector(31) * 0 + 0.016
let middle = vector(31) * 0
let step = 0
stop when time > 1.7n
tran 20p $&tstop
let half = (v(vdda)[0] + v(vssa)[0]) / 2
meas tran rise0 when v(clkl)=$&half rise=1
while step < steps
  if late > 0
    let read = rise0 + step * 2.5n + 1.15n
    delete all
    stop when time > $&read
    resume
  end
  let last = length(time) - 1
  let k = 0
  while k < 31
    let mid = middle[k]
    set latch = "xl$&k"
    let split = v({$latch}.outp)[last] - v({$latch}.outn)[last]
    echo "step $&step $&k $&mid $&split"
    if (late eq 0) or (step gt 0)
      if split gt 0
        let high[k] = mid
      else
        let low[k] = mid
      end
    end
    let k = k + 1
  end
  let step = step + 1
  if step < steps
    if late > 0
      let next = rise0 + (step - 1) * 2.5n + 1.55n
      delete all
      stop when time > $&next
      resume
    end
    let k = 0
    while k < 31
      let number = k + 1
      let mid = (low[k] + high[k]) / 2
      let middle[k] = mid
      let plus = common$&number + mid / 2
      let minus = common$&number - mid / 2
      alter vp$&k dc = $&plus
      alter vn$&k dc = $&minus
      let k = k + 1
    end
    if late eq 0
      delete all
      let next = 0.5n + step * 2.5n + 1.2n
      stop when time > $&next
      resume
    end
  end
end

* Resume past the last decision, so its SR latch has settled.
delete all
resume

set wr_singlescale
set wr_vecnames
let clkl = v(clkl)
let clkd = v(clkd)
let vdda = v(vdda)
let vssa = v(vssa)
let k = 0
while k < 31
  let e$&k = v(inp$&k) - v(inn$&k)
  let q$&k = v(q$&k)
  let qb$&k = v(qb$&k)
  let k = k + 1
end
wrdata latch_offsets.dat clkl clkd vdda vssa
+ e0 q0 qb0 e1 q1 qb1 e2 q2 qb2 e3 q3 qb3 e4 q4 qb4 e5 q5 qb5 e6 q6 qb6 e7 q7 qb7
+ e8 q8 qb8 e9 q9 qb9 e10 q10 qb10 e11 q11 qb11 e12 q12 qb12 e13 q13 qb13 e14 q14 qb14 e15 q15 qb15
+ e16 q16 qb16 e17 q17 qb17 e18 q18 qb18 e19 q19 qb19 e20 q20 qb20 e21 q21 qb21 e22 q22 qb22 e23 q23 qb23
+ e24 q24 qb24 e25 q25 qb25 e26 q26 qb26 e27 q27 qb27 e28 q28 qb28 e29 q29 qb29 e30 q30 qb30
.endc

.end
