* ==============================================================================
* array_loaded.inc  preamplifier array with latch and wiring loads
* ==============================================================================
* Shared by the cin bench and the model's noise run. VIN carries the AC
* source behind 50 ohm.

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

* latch inputs
.include bench/latch_loads.inc
