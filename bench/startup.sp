startup: whole converter and encoder from zero supplies, VIN held
* ==============================================================================
* startup.sp  converter start-up from zero supplies, clock running
* ==============================================================================
* VDDA, the references and IBIAS rise from zero through the same source
* impedances as in the converter benches, with the clock running and VIN held
* at the centre of one code. The post script reads every latch input at each
* sampling edge. Two steps of a quarter LSB at the end give each slice's gain
* there, and rst_n is released before them, so the last codes are checked.

.include cir/kf_adc.sp
.include bench/encoder_cosim.inc

* ------------------------------------------------------------------------------
* Timing, in clock periods
* ------------------------------------------------------------------------------

.param code       = 16
.param period     = 2.5n
.param first      = 0.5n
.param ramp       = 40
.param bias_start = 0
.param bias_ramp  = 40
.param hold       = 30
.param up         = {max(ramp, bias_start + bias_ramp)}
.param steps      = {up + hold}

.param level      = {0.65 + code * 0.0125}
.param quarter    = {0.25 * 0.0125}
.param tstop      = {first + (steps + 10) * period}

.csparam tstop      = {tstop}
.csparam code       = {code}
.csparam bias_start = {bias_start}
.csparam bias_ramp  = {bias_ramp}
.csparam hold       = {hold}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  supply 0      pwl(0 0 {ramp * period} {vdd})
rsupply  supply vdda   0.5
csupply  vdda   0      200p
vmeas    vdda   vdda_pin  0

rground  vssa   0      0.5
cground  vssa   0      200p
vground  vssa_pin  vssa  0

vtop     top    0      pwl(0 0 {ramp * period} 1.04375)
rtop     top    vrefp  10
vbottom  bottom 0      pwl(0 0 {ramp * period} 0.64375)
rbottom  bottom vrefn  10

* 50 uA bias from a source of 1 Mohm
ibias    vdda   bias_in  pwl(0 0 {max(bias_start * period, 1p)} 0 {(bias_start + bias_ramp) * period} 50u)
vbias    bias_in  ibias_pin  0
rbias    vdda   ibias_pin  1meg

* ------------------------------------------------------------------------------
* Clock, power grid and reset
* ------------------------------------------------------------------------------

vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

* VIN steps a quarter LSB up and down 1.0 ns after the clock source edge,
* once the latches have decided.
vinput   STIM 0  pwl(0 {level} {first + steps * period + 1n} {level}
+                    {first + steps * period + 1.02n} {level + quarter}
+                    {first + (steps + 4) * period + 1n} {level + quarter}
+                    {first + (steps + 4) * period + 1.02n} {level - quarter})
rgrid    STIM   vin  25
cgrid    vin    0    2p

vreset   rstn 0  pwl(0 0 {first + (steps - 6.4) * period} 0 {first + (steps - 6.4) * period + 50p} {vdd})

* ------------------------------------------------------------------------------
* Converter and encoder
* ------------------------------------------------------------------------------

xadc  vdda_pin vssa_pin vin vrefp vrefn ibias_pin clk
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+     clkd  kf_adc

xencoder clkd rstn
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+     d4 d3 d2 d1 d0 valid  kf_encoder_cosim

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
save v(supply) v(top) v(bottom) i(vbias) v(ibias_pin) v(vdda) v(vssa) v(vdda_pin) i(vmeas) v(vrefp) v(vrefn) i(vtop) i(vbottom)
+ v(clk) i(vclock) v(xadc.clkl) v(clkd) v(rstn) v(vin) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
+ v(xadc.xarray.tap1) v(xadc.xarray.tap2) v(xadc.xarray.tap3) v(xadc.xarray.tap4) v(xadc.xarray.tap5) v(xadc.xarray.tap6) v(xadc.xarray.tap7) v(xadc.xarray.tap8) v(xadc.xarray.tap9) v(xadc.xarray.tap10) v(xadc.xarray.tap11) v(xadc.xarray.tap12) v(xadc.xarray.tap13) v(xadc.xarray.tap14) v(xadc.xarray.tap15)
+ v(xadc.xarray.xp0_tail) v(xadc.xarray.xp8_tail) v(xadc.xarray.xp16_tail)
+ v(xadc.xl15.s) v(xadc.xl15.dn) v(xadc.xl15.dp) v(xadc.xl15.outp) v(xadc.xl15.outn) v(xadc.xl15.xn) v(xadc.xl15.xp)
+ v(xadc.op0) v(xadc.on0) v(xadc.op1) v(xadc.on1) v(xadc.op2) v(xadc.on2) v(xadc.op3) v(xadc.on3) v(xadc.op4) v(xadc.on4) v(xadc.op5) v(xadc.on5) v(xadc.op6) v(xadc.on6) v(xadc.op7) v(xadc.on7) v(xadc.op8) v(xadc.on8) v(xadc.op9) v(xadc.on9) v(xadc.op10) v(xadc.on10)
+ v(xadc.op11) v(xadc.on11) v(xadc.op12) v(xadc.on12) v(xadc.op13) v(xadc.on13) v(xadc.op14) v(xadc.on14) v(xadc.op15) v(xadc.on15) v(xadc.op16) v(xadc.on16) v(xadc.op17) v(xadc.on17) v(xadc.op18) v(xadc.on18) v(xadc.op19) v(xadc.on19) v(xadc.op20) v(xadc.on20)
+ v(xadc.op21) v(xadc.on21) v(xadc.op22) v(xadc.on22) v(xadc.op23) v(xadc.on23) v(xadc.op24) v(xadc.on24) v(xadc.op25) v(xadc.on25) v(xadc.op26) v(xadc.on26) v(xadc.op27) v(xadc.on27) v(xadc.op28) v(xadc.on28) v(xadc.op29) v(xadc.on29) v(xadc.op30) v(xadc.on30)
+ v(t0) v(xadc.qb0) v(t1) v(xadc.qb1) v(t2) v(xadc.qb2) v(t3) v(xadc.qb3) v(t4) v(xadc.qb4) v(t5) v(xadc.qb5) v(t6) v(xadc.qb6) v(t7) v(xadc.qb7) v(t8) v(xadc.qb8) v(t9) v(xadc.qb9) v(t10) v(xadc.qb10) v(t11) v(xadc.qb11) v(t12) v(xadc.qb12) v(t13) v(xadc.qb13) v(t14) v(xadc.qb14) v(t15) v(xadc.qb15)
+ v(t16) v(xadc.qb16) v(t17) v(xadc.qb17) v(t18) v(xadc.qb18) v(t19) v(xadc.qb19) v(t20) v(xadc.qb20) v(t21) v(xadc.qb21) v(t22) v(xadc.qb22) v(t23) v(xadc.qb23) v(t24) v(xadc.qb24) v(t25) v(xadc.qb25) v(t26) v(xadc.qb26) v(t27) v(xadc.qb27) v(t28) v(xadc.qb28) v(t29) v(xadc.qb29) v(t30) v(xadc.qb30)
echo "code $&code, IBIAS from period $&bias_start over $&bias_ramp, hold $&hold periods"
tran 50p $&tstop

set wr_singlescale
set wr_vecnames
let supply = v(supply)
let top = v(top)
let bottom = v(bottom)
let ibias = i(vbias)
let nbias = v(ibias_pin)
let vdda = v(vdda_pin)
let vssa = v(vssa)
let idda = i(vmeas)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let itop = -i(vtop)
let ibottom = -i(vbottom)
let clk = v(clk)
let iclock = -i(vclock)
let clkl = v(xadc.clkl)
let clkd = v(clkd)
let rstn = v(rstn)
let vin = v(vin)
let c4 = v(d4)
let c3 = v(d3)
let c2 = v(d2)
let c1 = v(d1)
let c0 = v(d0)
let valid = v(valid)
let tap1 = v(xadc.xarray.tap1)
let tap2 = v(xadc.xarray.tap2)
let tap3 = v(xadc.xarray.tap3)
let tap4 = v(xadc.xarray.tap4)
let tap5 = v(xadc.xarray.tap5)
let tap6 = v(xadc.xarray.tap6)
let tap7 = v(xadc.xarray.tap7)
let tap8 = v(xadc.xarray.tap8)
let tap9 = v(xadc.xarray.tap9)
let tap10 = v(xadc.xarray.tap10)
let tap11 = v(xadc.xarray.tap11)
let tap12 = v(xadc.xarray.tap12)
let tap13 = v(xadc.xarray.tap13)
let tap14 = v(xadc.xarray.tap14)
let tap15 = v(xadc.xarray.tap15)
let tail0 = v(xadc.xarray.xp0_tail)
let tail8 = v(xadc.xarray.xp8_tail)
let tail16 = v(xadc.xarray.xp16_tail)
let l15_s = v(xadc.xl15.s)
let l15_dn = v(xadc.xl15.dn)
let l15_dp = v(xadc.xl15.dp)
let l15_outp = v(xadc.xl15.outp)
let l15_outn = v(xadc.xl15.outn)
let l15_xn = v(xadc.xl15.xn)
let l15_xp = v(xadc.xl15.xp)
let d0 = v(xadc.op0) - v(xadc.on0)
let d1 = v(xadc.op1) - v(xadc.on1)
let d2 = v(xadc.op2) - v(xadc.on2)
let d3 = v(xadc.op3) - v(xadc.on3)
let d4 = v(xadc.op4) - v(xadc.on4)
let d5 = v(xadc.op5) - v(xadc.on5)
let d6 = v(xadc.op6) - v(xadc.on6)
let d7 = v(xadc.op7) - v(xadc.on7)
let d8 = v(xadc.op8) - v(xadc.on8)
let d9 = v(xadc.op9) - v(xadc.on9)
let d10 = v(xadc.op10) - v(xadc.on10)
let d11 = v(xadc.op11) - v(xadc.on11)
let d12 = v(xadc.op12) - v(xadc.on12)
let d13 = v(xadc.op13) - v(xadc.on13)
let d14 = v(xadc.op14) - v(xadc.on14)
let d15 = v(xadc.op15) - v(xadc.on15)
let d16 = v(xadc.op16) - v(xadc.on16)
let d17 = v(xadc.op17) - v(xadc.on17)
let d18 = v(xadc.op18) - v(xadc.on18)
let d19 = v(xadc.op19) - v(xadc.on19)
let d20 = v(xadc.op20) - v(xadc.on20)
let d21 = v(xadc.op21) - v(xadc.on21)
let d22 = v(xadc.op22) - v(xadc.on22)
let d23 = v(xadc.op23) - v(xadc.on23)
let d24 = v(xadc.op24) - v(xadc.on24)
let d25 = v(xadc.op25) - v(xadc.on25)
let d26 = v(xadc.op26) - v(xadc.on26)
let d27 = v(xadc.op27) - v(xadc.on27)
let d28 = v(xadc.op28) - v(xadc.on28)
let d29 = v(xadc.op29) - v(xadc.on29)
let d30 = v(xadc.op30) - v(xadc.on30)
let q0 = v(t0)
let q1 = v(t1)
let q2 = v(t2)
let q3 = v(t3)
let q4 = v(t4)
let q5 = v(t5)
let q6 = v(t6)
let q7 = v(t7)
let q8 = v(t8)
let q9 = v(t9)
let q10 = v(t10)
let q11 = v(t11)
let q12 = v(t12)
let q13 = v(t13)
let q14 = v(t14)
let q15 = v(t15)
let q16 = v(t16)
let q17 = v(t17)
let q18 = v(t18)
let q19 = v(t19)
let q20 = v(t20)
let q21 = v(t21)
let q22 = v(t22)
let q23 = v(t23)
let q24 = v(t24)
let q25 = v(t25)
let q26 = v(t26)
let q27 = v(t27)
let q28 = v(t28)
let q29 = v(t29)
let q30 = v(t30)
let qb0 = v(xadc.qb0)
let qb1 = v(xadc.qb1)
let qb2 = v(xadc.qb2)
let qb3 = v(xadc.qb3)
let qb4 = v(xadc.qb4)
let qb5 = v(xadc.qb5)
let qb6 = v(xadc.qb6)
let qb7 = v(xadc.qb7)
let qb8 = v(xadc.qb8)
let qb9 = v(xadc.qb9)
let qb10 = v(xadc.qb10)
let qb11 = v(xadc.qb11)
let qb12 = v(xadc.qb12)
let qb13 = v(xadc.qb13)
let qb14 = v(xadc.qb14)
let qb15 = v(xadc.qb15)
let qb16 = v(xadc.qb16)
let qb17 = v(xadc.qb17)
let qb18 = v(xadc.qb18)
let qb19 = v(xadc.qb19)
let qb20 = v(xadc.qb20)
let qb21 = v(xadc.qb21)
let qb22 = v(xadc.qb22)
let qb23 = v(xadc.qb23)
let qb24 = v(xadc.qb24)
let qb25 = v(xadc.qb25)
let qb26 = v(xadc.qb26)
let qb27 = v(xadc.qb27)
let qb28 = v(xadc.qb28)
let qb29 = v(xadc.qb29)
let qb30 = v(xadc.qb30)
wrdata startup.dat supply top bottom ibias nbias vdda vssa idda vrefp vrefn itop ibottom
+ clk iclock clkl clkd rstn vin c4 c3 c2 c1 c0 valid tap1 tap2 tap3
+ tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tail0 tail8 tail16 l15_s l15_dn l15_dp l15_outp l15_outn l15_xn
+ l15_xp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 q0 q1 q2 q3 q4 q5
+ q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9
+ qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23
+ qb24 qb25 qb26 qb27 qb28 qb29 qb30
.endc

.end
