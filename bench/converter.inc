* ==============================================================================
* converter.inc  whole converter and encoder with supplies and clock
* ==============================================================================
* Shared by the ramp and agreement benches. The deck drives node STIM, the
* rail under test, which reaches VIN through the power grid's RC. Reset is
* released after the third CLKD edge.

.include cir/kf_adc.sp
.include bench/encoder_cosim.inc

.param period = 2.5n
.param first  = 0.5n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  supply 0      {vdd}
rsupply  supply vdda   0.5
csupply  vdda   0      200p
vmeas    vdda   vdda_pin  0

rground  vssa   0      0.5
cground  vssa   0      200p
vground  vssa_pin  vssa  0

vtop     top    0      1.04375
rtop     top    vrefp  10
vbottom  bottom 0      0.64375
rbottom  bottom vrefn  10

* 50 uA bias from a source of 1 Mohm
ibias    vdda   ibias_pin  50u
rbias    vdda   ibias_pin  1meg

* ------------------------------------------------------------------------------
* Clock, power grid and reset
* ------------------------------------------------------------------------------

vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

rgrid    STIM   vin  25
cgrid    vin    0    2p

vreset   rstn 0  pwl(0 0 {first + 2.6 * period} 0 {first + 2.6 * period + 50p} {vdd})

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
