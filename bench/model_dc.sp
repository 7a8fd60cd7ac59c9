* model_dc: DC transfer and common levels of the array outputs
* ==============================================================================
* model_dc.sp  array outputs swept at DC for the behavioural model
* ==============================================================================
* The caller includes the cells ahead of this deck. The supplies, references
* and latch loads are those of the thresholds bench.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda     VDDA   0      {vdd}
vrefp    REFPS  0      1.04375
rrefp    REFPS  VREFP  10
vrefn    REFNS  0      0.64375
rrefn    REFNS  VREFN  10

* bias current, 50 uA sunk by the array
ibias    VDDA   IBIAS  50u
rbias    VDDA   IBIAS  1meg

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

vin      VINS   0      0.84375  ac 1
rin      VINS   VIN    50

* ------------------------------------------------------------------------------
* Array and its latch loads
* ------------------------------------------------------------------------------

xdut  VDDA 0 VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ kf_array

* estimated wiring on the array's ports, returned to ground
vground  VSSA   0      0
.include cir/kf_array_wiring.inc

.include bench/latch_loads.inc

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
save all
dc vin 0.60 1.10 0.001
set wr_singlescale
set wr_vecnames
let k = 0
while k < 31
  let d$&k = v(op$&k) - v(on$&k)
  let c$&k = (v(op$&k) + v(on$&k)) / 2
  let k = k + 1
end
wrdata model_dc.dat d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
.endc

.end
