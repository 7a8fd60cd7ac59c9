settle: in-range input steps arriving late in the reset phase
* ==============================================================================
* settle.sp  first conversion after in-range steps at four arrivals
* ==============================================================================
* VIN rests at 1.05 V and steps to one level for one conversion, then returns
* for two conversions. The arrival (VIN at the pin halfway to its new level)
* is placed after a CLKL falling edge measured at the latch pins in a short
* first run, together with the lag of the grid RC. The first arrival moves
* ahead of the falling edge where CLKL is low for less than 1.26 ns, so it
* always lies half a period or more before its sampling edge.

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

* trial step for the first run, replaced by the cases
vdroop   droop  0    pwl(0 1.05 6n 1.05 6.05n 0.84375)
rgrid    droop  vin  25
cgrid    vin    0    2p

* ------------------------------------------------------------------------------
* Converter and its loads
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
* It took a fifth off the CPU time and moved settle_ns by 0.1 ps at most
* (design notes 10.5).
.options klu

.control
save v(xadc.clkl) v(droop) v(vin) v(vdda)
+    v(t0)  v(t1)  v(t2)  v(t3)  v(t4)  v(t5)  v(t6)  v(t7)  v(t8)  v(t9)
+    v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19)
+    v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)

* ------------------------------------------------------------------------------
* Clock edge and grid lag
* ------------------------------------------------------------------------------

tran 20p 7n
let half = v(vdda)[0] / 2
let midway = (1.05 + 0.84375) / 2
meas tran fall2 when v(xadc.clkl)=$&half fall=2
meas tran rise3 when v(xadc.clkl)=$&half rise=3
meas tran trial when v(vin)=$&midway fall=1
let lag = trial - 6.025n
let early = 0
if rise3 - fall2 lt 1.26n
  let early = rise3 - fall2 - 1.26n
end

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* T(16) -1.5, -0.5, +0.5 and +1.5 LSB, then T(30) -1.5 and -0.5 LSB. Case n
* (from 0) steps after falling edge 3 + 3n (from 1), is sampled on the next
* rising edge, and returns at the falling edge after that, 2.5 ns later.
set levels   = ( 0.825 0.8375 0.85 0.8625 1.0 1.0125 )
set arrivals = ( $&early 0.3n 0.6n 0.9n )
set points   = ( 0 1.05 )
let edge = 3
foreach level $levels
  foreach arrival $arrivals
    let fall = fall2 + (edge - 2) * 2.5n
    let down = fall + $arrival - lag - 25p
    let down_end = down + 50p
    let back = fall + 2.5n - lag - 25p
    let back_end = back + 50p
    set points = ( $points $&down 1.05 $&down_end $level $&back $level $&back_end 1.05 )
    let edge = edge + 3
  end
end
alter @vdroop[pwl] = [ $points ]
let stop = fall2 + (edge - 4) * 2.5n + 1.5n

* A 20 ps step limit gave 1.263 ns and 3 wrong bits against 1.2627 ns and
* 3 at 5 ps (slow_cold), at 60 % of the CPU time.
tran 20p $&stop
set wr_singlescale
set wr_vecnames
let clkl = v(xadc.clkl)
let droop = v(droop)
let vin = v(vin)
wrdata settle.dat clkl droop vin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
.endc

.end
