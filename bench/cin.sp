* cin: input capacitance of the preamplifier array at mid-scale
* ==============================================================================
* cin.sp  array input capacitance at mid-scale, 10 MHz
* ==============================================================================

* The admittance is taken at the VIN pin, so the source resistance drops out.
.include bench/array_loaded.inc

* ------------------------------------------------------------------------------
* Admittance
* ------------------------------------------------------------------------------

.control
save v(VINS) v(VIN)
ac lin 1 10meg 10meg
let admittance = (v(VINS) - v(VIN)) / 50 / v(VIN)
let cin_pf = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "cin_pf = $&cin_pf"
.endc

.end
