* kf_adc
* ==============================================================================
* kf_adc.sp  converter core: array, 31 latches, clock buffer
* ==============================================================================
* The leaf cells kf_array, kf_latch and kf_clkbuf are supplied by the
* sign-off's cell list, so this file includes none of them.

.subckt kf_adc VDDA VSSA VIN VREFP VREFN IBIAS CLK
+ THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24 THERM23
+ THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16 THERM15
+ THERM14 THERM13 THERM12 THERM11 THERM10 THERM9  THERM8  THERM7
+ THERM6  THERM5  THERM4  THERM3  THERM2  THERM1  THERM0
+ CLKD

* preamplifier array
xarray VDDA VSSA VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9  OP8  OP7  OP6  OP5  OP4  OP3  OP2  OP1  OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9  ON8  ON7  ON6  ON5  ON4  ON3  ON2  ON1  ON0
+ kf_array

* estimated wiring on the array's ports
.include cir/kf_array_wiring.inc

* clock buffer
xclock VDDA VSSA CLK CLKL CLKD kf_clkbuf

* comparators
xl30 VDDA VSSA CLKL OP30 ON30 THERM30 QB30 kf_latch
xl29 VDDA VSSA CLKL OP29 ON29 THERM29 QB29 kf_latch
xl28 VDDA VSSA CLKL OP28 ON28 THERM28 QB28 kf_latch
xl27 VDDA VSSA CLKL OP27 ON27 THERM27 QB27 kf_latch
xl26 VDDA VSSA CLKL OP26 ON26 THERM26 QB26 kf_latch
xl25 VDDA VSSA CLKL OP25 ON25 THERM25 QB25 kf_latch
xl24 VDDA VSSA CLKL OP24 ON24 THERM24 QB24 kf_latch
xl23 VDDA VSSA CLKL OP23 ON23 THERM23 QB23 kf_latch
xl22 VDDA VSSA CLKL OP22 ON22 THERM22 QB22 kf_latch
xl21 VDDA VSSA CLKL OP21 ON21 THERM21 QB21 kf_latch
xl20 VDDA VSSA CLKL OP20 ON20 THERM20 QB20 kf_latch
xl19 VDDA VSSA CLKL OP19 ON19 THERM19 QB19 kf_latch
xl18 VDDA VSSA CLKL OP18 ON18 THERM18 QB18 kf_latch
xl17 VDDA VSSA CLKL OP17 ON17 THERM17 QB17 kf_latch
xl16 VDDA VSSA CLKL OP16 ON16 THERM16 QB16 kf_latch
xl15 VDDA VSSA CLKL OP15 ON15 THERM15 QB15 kf_latch
xl14 VDDA VSSA CLKL OP14 ON14 THERM14 QB14 kf_latch
xl13 VDDA VSSA CLKL OP13 ON13 THERM13 QB13 kf_latch
xl12 VDDA VSSA CLKL OP12 ON12 THERM12 QB12 kf_latch
xl11 VDDA VSSA CLKL OP11 ON11 THERM11 QB11 kf_latch
xl10 VDDA VSSA CLKL OP10 ON10 THERM10 QB10 kf_latch
xl9  VDDA VSSA CLKL OP9  ON9  THERM9  QB9  kf_latch
xl8  VDDA VSSA CLKL OP8  ON8  THERM8  QB8  kf_latch
xl7  VDDA VSSA CLKL OP7  ON7  THERM7  QB7  kf_latch
xl6  VDDA VSSA CLKL OP6  ON6  THERM6  QB6  kf_latch
xl5  VDDA VSSA CLKL OP5  ON5  THERM5  QB5  kf_latch
xl4  VDDA VSSA CLKL OP4  ON4  THERM4  QB4  kf_latch
xl3  VDDA VSSA CLKL OP3  ON3  THERM3  QB3  kf_latch
xl2  VDDA VSSA CLKL OP2  ON2  THERM2  QB2  kf_latch
xl1  VDDA VSSA CLKL OP1  ON1  THERM1  QB1  kf_latch
xl0  VDDA VSSA CLKL OP0  ON0  THERM0  QB0  kf_latch

* estimated wiring to the encoder, 10 fF a line
cw30 THERM30 VSSA 10f
cw29 THERM29 VSSA 10f
cw28 THERM28 VSSA 10f
cw27 THERM27 VSSA 10f
cw26 THERM26 VSSA 10f
cw25 THERM25 VSSA 10f
cw24 THERM24 VSSA 10f
cw23 THERM23 VSSA 10f
cw22 THERM22 VSSA 10f
cw21 THERM21 VSSA 10f
cw20 THERM20 VSSA 10f
cw19 THERM19 VSSA 10f
cw18 THERM18 VSSA 10f
cw17 THERM17 VSSA 10f
cw16 THERM16 VSSA 10f
cw15 THERM15 VSSA 10f
cw14 THERM14 VSSA 10f
cw13 THERM13 VSSA 10f
cw12 THERM12 VSSA 10f
cw11 THERM11 VSSA 10f
cw10 THERM10 VSSA 10f
cw9  THERM9  VSSA 10f
cw8  THERM8  VSSA 10f
cw7  THERM7  VSSA 10f
cw6  THERM6  VSSA 10f
cw5  THERM5  VSSA 10f
cw4  THERM4  VSSA 10f
cw3  THERM3  VSSA 10f
cw2  THERM2  VSSA 10f
cw1  THERM1  VSSA 10f
cw0  THERM0  VSSA 10f

.ends kf_adc
