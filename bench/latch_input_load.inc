* ==============================================================================
* latch_input_load.inc  latch input stage and equalizer as array load
* ==============================================================================
* The model's static deck loads each array output pair with the devices of
* kf_latch that the array sees while VIN is held: the input stage with its
* sizes, and the input equalizer. The StrongARM, its replica and the SR
* latch are left out. One equalizer device has its gate on the inverted
* latch clock, so the inputs are shorted from the clock edge until the reset
* edge, where in kf_latch the short starts at the decision (design notes
* 8.6). One inverter with the width of 31 latch clock inverters drives all
* 31 gates.

.subckt latch_input_load VDDA VSSA EQB INP INN

* input stage
xmtail1  S      VDDA   VSSA  VSSA  sg13_lv_nmos  w=0.5u  l=2u     ng=1
xminp    DN     INP    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4
xminn    DP     INN    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4
xmldn    DN     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1
xmldp    DP     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1

* equalizer, on while the clock is high
xmeqp    INP    VDDA   INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmeqn    INP    EQB    INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1

.ends latch_input_load

* ------------------------------------------------------------------------------
* Loads on the 62 outputs
* ------------------------------------------------------------------------------

xmeqbn   EQB    CLKL   VSSA  VSSA  sg13_lv_nmos  w=15.5u l=0.13u  ng=31
xmeqbp   EQB    CLKL   VDDA  VDDA  sg13_lv_pmos  w=31u   l=0.13u  ng=31

xload30  VDDA VSSA EQB  OP30 ON30 latch_input_load
xload29  VDDA VSSA EQB  OP29 ON29 latch_input_load
xload28  VDDA VSSA EQB  OP28 ON28 latch_input_load
xload27  VDDA VSSA EQB  OP27 ON27 latch_input_load
xload26  VDDA VSSA EQB  OP26 ON26 latch_input_load
xload25  VDDA VSSA EQB  OP25 ON25 latch_input_load
xload24  VDDA VSSA EQB  OP24 ON24 latch_input_load
xload23  VDDA VSSA EQB  OP23 ON23 latch_input_load
xload22  VDDA VSSA EQB  OP22 ON22 latch_input_load
xload21  VDDA VSSA EQB  OP21 ON21 latch_input_load
xload20  VDDA VSSA EQB  OP20 ON20 latch_input_load
xload19  VDDA VSSA EQB  OP19 ON19 latch_input_load
xload18  VDDA VSSA EQB  OP18 ON18 latch_input_load
xload17  VDDA VSSA EQB  OP17 ON17 latch_input_load
xload16  VDDA VSSA EQB  OP16 ON16 latch_input_load
xload15  VDDA VSSA EQB  OP15 ON15 latch_input_load
xload14  VDDA VSSA EQB  OP14 ON14 latch_input_load
xload13  VDDA VSSA EQB  OP13 ON13 latch_input_load
xload12  VDDA VSSA EQB  OP12 ON12 latch_input_load
xload11  VDDA VSSA EQB  OP11 ON11 latch_input_load
xload10  VDDA VSSA EQB  OP10 ON10 latch_input_load
xload9   VDDA VSSA EQB  OP9  ON9  latch_input_load
xload8   VDDA VSSA EQB  OP8  ON8  latch_input_load
xload7   VDDA VSSA EQB  OP7  ON7  latch_input_load
xload6   VDDA VSSA EQB  OP6  ON6  latch_input_load
xload5   VDDA VSSA EQB  OP5  ON5  latch_input_load
xload4   VDDA VSSA EQB  OP4  ON4  latch_input_load
xload3   VDDA VSSA EQB  OP3  ON3  latch_input_load
xload2   VDDA VSSA EQB  OP2  ON2  latch_input_load
xload1   VDDA VSSA EQB  OP1  ON1  latch_input_load
xload0   VDDA VSSA EQB  OP0  ON0  latch_input_load
