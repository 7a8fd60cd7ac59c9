* thresholds: DC transfer of the preamplifier array
* ==============================================================================
* thresholds.sp  VIN sweep for the 31 array thresholds
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda     VDDA   0      {vdd}

* The ladder draws 250 uA, so each ohm here moves the end taps 0.25 mV toward
* mid-scale. The design needs 10 ohm or less per reference, which costs
* 1.25 % of gain. DNL and INL do not depend on it.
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

vin      VINS   0      0.84375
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

* latch inputs
.include bench/latch_loads.inc

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
save v(op0) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9)
+ v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(op16) v(op17) v(op18) v(op19)
+ v(op20) v(op21) v(op22) v(op23) v(op24) v(op25) v(op26) v(op27) v(op28) v(op29) v(op30)
+ v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9)
+ v(on10) v(on11) v(on12) v(on13) v(on14) v(on15) v(on16) v(on17) v(on18) v(on19)
+ v(on20) v(on21) v(on22) v(on23) v(on24) v(on25) v(on26) v(on27) v(on28) v(on29) v(on30)
dc vin 0.60 1.10 0.001

set wr_singlescale
set wr_vecnames
let d0 = v(op0)-v(on0)
let d1 = v(op1)-v(on1)
let d2 = v(op2)-v(on2)
let d3 = v(op3)-v(on3)
let d4 = v(op4)-v(on4)
let d5 = v(op5)-v(on5)
let d6 = v(op6)-v(on6)
let d7 = v(op7)-v(on7)
let d8 = v(op8)-v(on8)
let d9 = v(op9)-v(on9)
let d10 = v(op10)-v(on10)
let d11 = v(op11)-v(on11)
let d12 = v(op12)-v(on12)
let d13 = v(op13)-v(on13)
let d14 = v(op14)-v(on14)
let d15 = v(op15)-v(on15)
let d16 = v(op16)-v(on16)
let d17 = v(op17)-v(on17)
let d18 = v(op18)-v(on18)
let d19 = v(op19)-v(on19)
let d20 = v(op20)-v(on20)
let d21 = v(op21)-v(on21)
let d22 = v(op22)-v(on22)
let d23 = v(op23)-v(on23)
let d24 = v(op24)-v(on24)
let d25 = v(op25)-v(on25)
let d26 = v(op26)-v(on26)
let d27 = v(op27)-v(on27)
let d28 = v(op28)-v(on28)
let d29 = v(op29)-v(on29)
let d30 = v(op30)-v(on30)
wrdata thresholds.dat d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
.endc

.end
