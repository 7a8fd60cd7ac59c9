ramp: whole converter with the encoder, 128-conversion ramp
* ==============================================================================
* ramp.sp  whole converter and encoder on a slow ramp
* ==============================================================================
* The ramp rises 0.28 LSB a conversion from half a step below T(1) less
* 8.5 steps, so no sample lands on a threshold. Reset is held over three
* CLKD edges and the post script counts codes from the edge that follows the
* pipeline's two conversions of latency.

.include cir/kf_adc.sp
.include bench/encoder_cosim.inc

.param period  = 2.5n
.param first   = 0.5n
* the transient runs to first + 133 periods, 333 ns
.param step    = {0.45 / 128}
.param vstart  = {0.65625 - 8.5 * step}
.param tramp   = {first + 3 * period}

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
* Clock and input
* ------------------------------------------------------------------------------

vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

* power grid between the rail under test and the converter
vramp    ramp 0  pwl(0 {vstart} {tramp} {vstart} {tramp + 128 * period} {vstart + 128 * step})
rgrid    ramp   vin  25
cgrid    vin    0    2p

* encoder reset, released after the third CLKD edge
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
+     d4 d3 d2 d1 d0  kf_encoder_cosim

.control
save v(clkd) v(rstn) v(vin) v(d4) v(d3) v(d2) v(d1) v(d0)
+    v(vdda) v(vdda_pin) i(vmeas) v(vssa_pin) i(vground) v(vrefp) v(vrefn) i(vtop) i(vbottom) v(clk) i(vclock)
* A 50 ps step limit gave the same codes and 6.4596 mW against 6.4603 mW at
* 10 ps (typical, extracted array), at three quarters of the CPU time.
tran 50p 333n

* pin power over 100 whole periods, the bias counted at VDDA
let pin_vdda   = v(vdda_pin) * i(vmeas)
let pin_vssa   = -v(vssa_pin) * i(vground)
let pin_top    = -v(vrefp) * i(vtop)
let pin_bottom = -v(vrefn) * i(vbottom)
let pin_clock  = -v(clk) * i(vclock)
let pin_bias   = v(vdda) * 50u
meas tran p_vdda   avg pin_vdda    from=20n to=270n
meas tran p_vssa   avg pin_vssa    from=20n to=270n
meas tran p_top    avg pin_top     from=20n to=270n
meas tran p_bottom avg pin_bottom  from=20n to=270n
meas tran p_clock  avg pin_clock   from=20n to=270n
meas tran p_bias   avg pin_bias    from=20n to=270n
let power = (p_vdda + p_vssa + p_top + p_bottom + p_clock + p_bias) * 1e3
echo "power_mw = $&power"

set wr_singlescale
set wr_vecnames
let clkd = v(clkd)
let rstn = v(rstn)
let vin = v(vin)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
wrdata ramp.dat clkd rstn vin d4 d3 d2 d1 d0
.endc

.end
