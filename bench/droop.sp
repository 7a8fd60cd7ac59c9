* droop: whole converter under a fast falling droop
* ==============================================================================
* droop.sp  converter decisions under a 50 mV/ns falling droop
* ==============================================================================
* The caller sets slew and drop (.csparam), the list levels (VIN at the VIN
* node on each case's sampling edge) first thing in the control section,
* and includes the cells ahead of this deck. Each case takes two
* conversions: VIN rests drop above its level through one sampling edge,
* falls at the slew through the next and on for 0.5 ns, and steps up to the
* next case's rest after the CLKL falling edge.

.include bench/converter_core.inc

* trial fall, replaced by the cases
vdroop   STIM   0  pwl(0 1.0 4n 1.0 6n 0.9)

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
save v(xadc.clkl) v(stim) v(vin) v(vdda)
+    v(t0)  v(t1)  v(t2)  v(t3)  v(t4)  v(t5)  v(t6)  v(t7)  v(t8)  v(t9)
+    v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19)
+    v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)

* ------------------------------------------------------------------------------
* Latch clock delay and grid lag
* ------------------------------------------------------------------------------

* The lag of VIN behind STIM on a ramp is the grid RC with the converter's
* input load; it is read between clock edges, away from the latch kick.
tran 20p 5.4n
let half = v(vdda)[0] / 2
meas tran edge2 when v(xadc.clkl)=$&half rise=2
meas tran stim_late find v(stim) at=5.3n
meas tran vin_late find v(vin) at=5.3n
let delay = edge2 - 3n
let lag = (vin_late - stim_late) / slew

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* Case n (from 0) falls through CLKL rising edge 4 + 2n (from 1).
let edge = 4
let step_end = 0
set points = ( )
foreach level $levels
  let sample = 0.5n + (edge - 1) * 2.5n + delay
  let rest = $level + drop
  let start = sample - lag - drop / slew
  let bottom = sample - lag + 0.5n
  let low = $level - slew * 0.5n
  let step_up = sample + 1.3n
  set points = ( $points $&step_end $&rest $&start $&rest $&bottom $&low $&step_up $&low )
  let step_end = step_up + 50p
  let edge = edge + 2
end
alter @vdroop[pwl] = [ $points ]
let stop = 0.5n + (edge - 2) * 2.5n + delay + 1.3n

tran 20p $&stop
set wr_singlescale
set wr_vecnames
let clkl = v(xadc.clkl)
let stim = v(stim)
let vin = v(vin)
wrdata droop.dat clkl stim vin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
.endc

.end
