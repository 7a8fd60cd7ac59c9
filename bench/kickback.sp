kickback: ladder taps at the sampling edge near mid-scale
* ==============================================================================
* kickback.sp  tap disturbance left by the latches at sampling
* ==============================================================================
* VIN creeps through T(16) so taps 7 to 9 drive preamplifiers near balance,
* where the latch kickback reaches the ladder most directly.

.include cir/kf_adc.sp

.param period = 2.5n
.param first  = 0.5n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  supply 0      {vdd}
rsupply  supply vdda   0.5
csupply  vdda   0      200p

vtop     top    0      1.04375
rtop     top    vrefp  10
vbottom  bottom 0      0.64375
rbottom  bottom vrefn  10

ibias    vdda   ibias_pin  50u
rbias    vdda   ibias_pin  1meg

* ------------------------------------------------------------------------------
* Clock and input
* ------------------------------------------------------------------------------

* the clock starts low, so the operating point has every latch in reset
vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

vramp    ramp   0    pwl(0 0.83125 25.5n 0.85625)
rgrid    ramp   vin  25
cgrid    vin    0    2p

* ------------------------------------------------------------------------------
* Converter and its loads
* ------------------------------------------------------------------------------

xadc  vdda 0 vin vrefp vrefn ibias_pin clk
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+     clkd  kf_adc

cdin16 t16 0 2f
cdin15 t15 0 2f
cdin14 t14 0 2f
cclkd  clkd 0 20f

.control
save v(xadc.clkl) v(xadc.xarray.tap7) v(xadc.xarray.tap8) v(xadc.xarray.tap9)

* taps at rest
op
let rest7 = v(xadc.xarray.tap7)
let rest8 = v(xadc.xarray.tap8)
let rest9 = v(xadc.xarray.tap9)
set rest7 = "$&rest7"
set rest8 = "$&rest8"
set rest9 = "$&rest9"

tran 2p 25.5n
set wr_singlescale
set wr_vecnames
let clkl = v(xadc.clkl)
let kick7 = v(xadc.xarray.tap7) - $rest7
let kick8 = v(xadc.xarray.tap8) - $rest8
let kick9 = v(xadc.xarray.tap9) - $rest9
wrdata kick.dat clkl kick7 kick8 kick9
.endc

.end
