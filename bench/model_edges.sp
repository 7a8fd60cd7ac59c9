* model_edges: preamplifier outputs at each latch clock edge, whole converter
* ==============================================================================
* model_edges.sp  thresholds at the sampling edge for the behavioural model
* ==============================================================================
* The caller drives node STIM with one level a conversion and sets tstop, and
* includes the cells ahead of this deck.

.include bench/converter.inc

.control
save v(vin) v(vdda) v(vssa) v(xadc.clkl)
+ v(xadc.op0) v(xadc.on0) v(xadc.op1) v(xadc.on1) v(xadc.op2) v(xadc.on2) v(xadc.op3) v(xadc.on3) v(xadc.op4) v(xadc.on4) v(xadc.op5) v(xadc.on5) v(xadc.op6) v(xadc.on6) v(xadc.op7) v(xadc.on7) v(xadc.op8) v(xadc.on8) v(xadc.op9) v(xadc.on9) v(xadc.op10) v(xadc.on10)
+ v(xadc.op11) v(xadc.on11) v(xadc.op12) v(xadc.on12) v(xadc.op13) v(xadc.on13) v(xadc.op14) v(xadc.on14) v(xadc.op15) v(xadc.on15) v(xadc.op16) v(xadc.on16) v(xadc.op17) v(xadc.on17) v(xadc.op18) v(xadc.on18) v(xadc.op19) v(xadc.on19) v(xadc.op20) v(xadc.on20) v(xadc.op21) v(xadc.on21)
+ v(xadc.op22) v(xadc.on22) v(xadc.op23) v(xadc.on23) v(xadc.op24) v(xadc.on24) v(xadc.op25) v(xadc.on25) v(xadc.op26) v(xadc.on26) v(xadc.op27) v(xadc.on27) v(xadc.op28) v(xadc.on28) v(xadc.op29) v(xadc.on29) v(xadc.op30) v(xadc.on30)
tran 50p $&tstop

set wr_singlescale
set wr_vecnames
let clkl = v(xadc.clkl)
let vin = v(vin)
let vdda = v(vdda)
let vssa = v(vssa)
let d0 = v(xadc.op0) - v(xadc.on0)
let d1 = v(xadc.op1) - v(xadc.on1)
let d2 = v(xadc.op2) - v(xadc.on2)
let d3 = v(xadc.op3) - v(xadc.on3)
let d4 = v(xadc.op4) - v(xadc.on4)
let d5 = v(xadc.op5) - v(xadc.on5)
let d6 = v(xadc.op6) - v(xadc.on6)
let d7 = v(xadc.op7) - v(xadc.on7)
let d8 = v(xadc.op8) - v(xadc.on8)
let d9 = v(xadc.op9) - v(xadc.on9)
let d10 = v(xadc.op10) - v(xadc.on10)
let d11 = v(xadc.op11) - v(xadc.on11)
let d12 = v(xadc.op12) - v(xadc.on12)
let d13 = v(xadc.op13) - v(xadc.on13)
let d14 = v(xadc.op14) - v(xadc.on14)
let d15 = v(xadc.op15) - v(xadc.on15)
let d16 = v(xadc.op16) - v(xadc.on16)
let d17 = v(xadc.op17) - v(xadc.on17)
let d18 = v(xadc.op18) - v(xadc.on18)
let d19 = v(xadc.op19) - v(xadc.on19)
let d20 = v(xadc.op20) - v(xadc.on20)
let d21 = v(xadc.op21) - v(xadc.on21)
let d22 = v(xadc.op22) - v(xadc.on22)
let d23 = v(xadc.op23) - v(xadc.on23)
let d24 = v(xadc.op24) - v(xadc.on24)
let d25 = v(xadc.op25) - v(xadc.on25)
let d26 = v(xadc.op26) - v(xadc.on26)
let d27 = v(xadc.op27) - v(xadc.on27)
let d28 = v(xadc.op28) - v(xadc.on28)
let d29 = v(xadc.op29) - v(xadc.on29)
let d30 = v(xadc.op30) - v(xadc.on30)
wrdata model_edges.dat clkl vin vdda vssa d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
.endc

.end
