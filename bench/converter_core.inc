* ==============================================================================
* converter_core.inc  converter with supplies, clock and encoder pin loads
* ==============================================================================
* The deck drives node STIM, which reaches VIN through the power grid's RC,
* and reads THERM at t0 to t30. The clock starts low, so the operating point
* has every latch in reset.

.include cir/kf_adc.sp

.param period = 2.5n
.param first  = 0.5n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  supply 0      {vdd}
rsupply  supply vdda   0.5
csupply  vdda   0      200p

rground  vssa   0      0.5
cground  vssa   0      200p

vtop     top    0      1.04375
rtop     top    vrefp  10
vbottom  bottom 0      0.64375
rbottom  bottom vrefn  10

ibias    vdda   ibias_pin  50u
rbias    vdda   ibias_pin  1meg

* ------------------------------------------------------------------------------
* Clock and power grid
* ------------------------------------------------------------------------------

vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

rgrid    STIM   vin  25
cgrid    vin    0    2p

* ------------------------------------------------------------------------------
* Converter and encoder pins
* ------------------------------------------------------------------------------

xadc  vdda vssa vin vrefp vrefn ibias_pin clk
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+     clkd  kf_adc

cdin30 t30 vssa 2f
cdin29 t29 vssa 2f
cdin28 t28 vssa 2f
cdin27 t27 vssa 2f
cdin26 t26 vssa 2f
cdin25 t25 vssa 2f
cdin24 t24 vssa 2f
cdin23 t23 vssa 2f
cdin22 t22 vssa 2f
cdin21 t21 vssa 2f
cdin20 t20 vssa 2f
cdin19 t19 vssa 2f
cdin18 t18 vssa 2f
cdin17 t17 vssa 2f
cdin16 t16 vssa 2f
cdin15 t15 vssa 2f
cdin14 t14 vssa 2f
cdin13 t13 vssa 2f
cdin12 t12 vssa 2f
cdin11 t11 vssa 2f
cdin10 t10 vssa 2f
cdin9  t9  vssa 2f
cdin8  t8  vssa 2f
cdin7  t7  vssa 2f
cdin6  t6  vssa 2f
cdin5  t5  vssa 2f
cdin4  t4  vssa 2f
cdin3  t3  vssa 2f
cdin2  t2  vssa 2f
cdin1  t1  vssa 2f
cdin0  t0  vssa 2f
cclkd  clkd vssa 20f
