* model_sources: source resistance of each latch input pair at its transition
* ==============================================================================
* model_sources.sp  array outputs at each transition for the behavioural model
* ==============================================================================
* The caller sets th1 to th31, the DC transitions in V, as .csparam lines
* and includes the cells ahead of this deck.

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

* estimated wiring on the array's ports, returned to ground
vground  VSSA   0      0
.include cir/kf_array_wiring.inc

.include bench/latch_loads.inc

* ------------------------------------------------------------------------------
* Each slice at its transition
* ------------------------------------------------------------------------------

* The differential output impedance of the pair is its source resistance in
* the latch offset run. Each analysis makes a new plot, so the loop counter
* is kept in the constants plot.
.control
let k = 1
while k le 31
  let latch = k - 1
  let level = th$&k
  alter vin dc = $&level
  tf v(op$&latch, on$&latch) vin
  let resistance = "output_impedance_at_v(op$&latch,on$&latch)"
  set resistance = "$&resistance"
  echo "source $&k $resistance"
  setplot const
  let k = k + 1
end
.endc

.end
