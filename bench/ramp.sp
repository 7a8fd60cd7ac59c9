ramp: whole converter with the encoder, 128-conversion ramp
* ==============================================================================
* ramp.sp  whole converter and encoder on a slow ramp
* ==============================================================================
* The ramp rises 0.28 LSB a conversion from half a step below T(1) less
* 8.5 steps, so no sample lands on a threshold. Reset is held over three
* CLKD edges and the post script counts codes from the CLKD edge at which the
* encoder's valid rises, the third after release, and checks that edge.

.include bench/converter.inc

* the transient runs to first + 133 periods, 333 ns
.param step    = {0.45 / 128}
.param vstart  = {0.65625 - 8.5 * step}
.param tramp   = {first + 3 * period}

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

vramp    STIM 0  pwl(0 {vstart} {tramp} {vstart} {tramp + 128 * period} {vstart + 128 * step})

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
save v(clkd) v(rstn) v(vin) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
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
let valid = v(valid)
wrdata ramp.dat clkd rstn vin d4 d3 d2 d1 d0 valid
.endc

.end
