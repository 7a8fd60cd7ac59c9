kickback: ladder taps at the sampling edge, bottom, middle and top
* ==============================================================================
* kickback.sp  tap disturbance left by the latches at sampling
* ==============================================================================
* VIN creeps through T(2), T(16) and T(30) in turn, eight conversions each,
* and every tap is recorded at each level.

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
* Clock and input
* ------------------------------------------------------------------------------

* the clock starts low, so the operating point has every latch in reset
vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

* 2 LSB creeps about tap 1, tap 8 and tap 15, each starting at a falling
* clock edge
vramp    ramp   0    pwl(0       0.65625  1.75n   0.65625
+                        21.75n  0.68125  21.80n  0.83125
+                        41.75n  0.85625  41.80n  1.00625
+                        61.75n  1.03125)
rgrid    ramp   vin  25
cgrid    vin    0    2p

* ------------------------------------------------------------------------------
* Converter and its loads
* ------------------------------------------------------------------------------

xadc  vdda vssa vin vrefp vrefn ibias_pin clk
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+     clkd  kf_adc

cdin16 t16 0 2f
cdin15 t15 0 2f
cdin14 t14 0 2f
cclkd  clkd 0 20f

* The KLU solver breaks .noise, so it is set here and not for every bench.
.options klu

.control
set taps = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
save v(xadc.clkl) v(vin)
foreach j $taps
  save v(xadc.xarray.tap$j)
end

* taps at rest
op
set rests = ( )
foreach j $taps
  let rest = v(xadc.xarray.tap$j)
  set rests = ( $rests $&rest )
end

* A 20 ps step limit with the KLU solver gave 1.326 mV against 1.336 mV at
* 10 ps at typical, and moved no corner by more than 0.012 mV, at two
* thirds of the CPU time (design notes 10.5).
tran 20p 61.75n
set wr_singlescale
set wr_vecnames
let clkl = v(xadc.clkl)
let vin = v(vin)
set kicks = ( )
foreach j $taps
  let kick$j = v(xadc.xarray.tap$j) - $rests[$j]
  set kicks = ( $kicks kick$j )
end
wrdata kick.dat clkl vin $kicks
.endc

.end
