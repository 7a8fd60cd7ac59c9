* model_static: latch inputs at each latch clock edge, array with its latch input loads
* ==============================================================================
* model_static.sp  held and drooping VIN for the behavioural model
* ==============================================================================
* The caller drives node STIM, the rail under test, with one held level or
* one droop a conversion, sets tstop and includes the cells ahead of this
* deck. Supplies, clock and power grid are those of the converter benches.
* Each latch is replaced by its input stage and equalizer, which hold the
* thresholds at the clock edge (design notes 8.6); no decision is taken.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  SUPPLY  0      {vdd}
rsupply  SUPPLY  VDDA   0.5
csupply  VDDA    0      200p
rground  VSSA    0      0.5
cground  VSSA    0      200p

vtop     TOP     0      1.04375
rtop     TOP     VREFP  10
vbottom  BOTTOM  0      0.64375
rbottom  BOTTOM  VREFN  10

* 50 uA bias from a source of 1 Mohm
ibias    VDDA    IBIAS  50u
rbias    VDDA    IBIAS  1meg

* ------------------------------------------------------------------------------
* Clock and power grid
* ------------------------------------------------------------------------------

vclock   CLKS    0      pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclock   CLKS    CLK    50
xclock   VDDA    VSSA   CLK    CLKL   CLKD   kf_clkbuf
cwclkd   CLKD    VSSA   40f

rgrid    STIM    VIN    25
cgrid    VIN     0      2p

* ------------------------------------------------------------------------------
* Array and its latch input loads
* ------------------------------------------------------------------------------

xarray   VDDA VSSA VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ kf_array

.include cir/kf_array_wiring.inc
.include bench/latch_input_load.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Nothing regenerates here. A relative tolerance of 1e-3, a 100 ps step
* limit and VIN moves of 200 ps left the thresholds at the edge within
* 0.09 mV of the sign-off's settings with 20 ps moves, at 42 % of the CPU
* time (design notes 8.6).
.option reltol=1e-3

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
save v(vin) v(vdda) v(vssa) v(clkl)
+ v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10)
+ v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) v(op14) v(on14) v(op15) v(on15) v(op16) v(on16) v(op17) v(on17) v(op18) v(on18) v(op19) v(on19) v(op20) v(on20) v(op21) v(on21)
+ v(op22) v(on22) v(op23) v(on23) v(op24) v(on24) v(op25) v(on25) v(op26) v(on26) v(op27) v(on27) v(op28) v(on28) v(op29) v(on29) v(op30) v(on30)
tran 100p $&tstop

set wr_singlescale
set wr_vecnames
let clkl = v(clkl)
let vin = v(vin)
let vdda = v(vdda)
let vssa = v(vssa)
let k = 0
while k < 31
  let d$&k = v(op$&k) - v(on$&k)
  let k = k + 1
end
wrdata model_static.dat clkl vin vdda vssa d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
.endc

.end
