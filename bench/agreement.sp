* agreement: whole converter on a staircase about the model's transitions
* ==============================================================================
* agreement.sp  converter codes for the agreement bench
* ==============================================================================
* The caller drives node STIM with the staircase and sets tstop, and
* includes the cells ahead of this deck.

.include bench/converter.inc

* KLU solver, set deck by deck since it breaks .noise (design notes 10.5)
.options klu

.control
save v(clkd) v(rstn) v(vin) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
tran 50p $&tstop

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
wrdata agreement.dat clkd rstn vin d4 d3 d2 d1 d0 valid
.endc

.end
