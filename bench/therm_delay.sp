therm_delay: THERM timing at the encoder pins under full-scale steps
* ==============================================================================
* therm_delay.sp  earliest and latest THERM change after CLKD
* ==============================================================================
* VIN swings between the ends of the range at every reset edge, so each latch
* sees the largest overdrive the rail can give and decides at its fastest.

.include cir/kf_adc.sp

.param period = 2.5n
.param first  = 0.5n
.param low    = 0.625
.param high   = 1.075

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
* Clock and input
* ------------------------------------------------------------------------------

vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

* full-scale square wave switching at the reset edges, through the grid RC
vstep    step 0  pulse({low} {high} {first + period / 2} 50p 50p {period - 50p} {2 * period})
rgrid    step   vin  25
cgrid    vin    0    2p

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xadc  vdda vssa vin vrefp vrefn ibias_pin clk
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+     clkd  kf_adc

* encoder flip-flop D and clock pins
cdin30 t30 0 2f
cdin29 t29 0 2f
cdin28 t28 0 2f
cdin27 t27 0 2f
cdin26 t26 0 2f
cdin25 t25 0 2f
cdin24 t24 0 2f
cdin23 t23 0 2f
cdin22 t22 0 2f
cdin21 t21 0 2f
cdin20 t20 0 2f
cdin19 t19 0 2f
cdin18 t18 0 2f
cdin17 t17 0 2f
cdin16 t16 0 2f
cdin15 t15 0 2f
cdin14 t14 0 2f
cdin13 t13 0 2f
cdin12 t12 0 2f
cdin11 t11 0 2f
cdin10 t10 0 2f
cdin9  t9  0 2f
cdin8  t8  0 2f
cdin7  t7  0 2f
cdin6  t6  0 2f
cdin5  t5  0 2f
cdin4  t4  0 2f
cdin3  t3  0 2f
cdin2  t2  0 2f
cdin1  t1  0 2f
cdin0  t0  0 2f
cclkd  clkd 0 20f

* The KLU solver breaks .noise, so it is set here and not for every bench.
.options klu

.control
save v(xadc.clkl) v(clkd) v(vin)
+    v(t0)  v(t1)  v(t2)  v(t3)  v(t4)  v(t5)  v(t6)  v(t7)  v(t8)  v(t9)
+    v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19)
+    v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
* A 20 ps step limit with the KLU solver gave every figure within 0.8 ps of
* 10 ps at the four corners of its rows, at two thirds of the CPU time
* (design notes 10.5).
tran 20p 25.5n

set wr_singlescale
set wr_vecnames
let clkl = v(xadc.clkl)
let clkd = v(clkd)
let vin = v(vin)
wrdata therm.dat clkl clkd vin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
.endc

.end
