* kf_array
* ==============================================================================
* kf_array.sp  ladder, preamplifiers and 2x interpolation strings
* ==============================================================================

.include kf_preamp.sp
.include kf_ladder.sp

.subckt kf_array VDDA VSSA VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------

xladder  VREFP VREFN VREFP TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8
+        TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 VREFN VSSA  kf_ladder

* ------------------------------------------------------------------------------
* Bias master
* ------------------------------------------------------------------------------

* 50 uA in, four fingers against the tail's eleven for 137.5 uA. The tails
* carry 132 uA (P0) to 168 uA (P16) at tt with VIN at their taps, because a
* tail's drain follows its tap and the L 0.5 um mirror has gm/gds near 27.
xmbias   IBIAS IBIAS VSSA  VSSA  sg13_lv_nmos  w=20u  l=0.5u  ng=4

* ------------------------------------------------------------------------------
* Preamplifiers
* ------------------------------------------------------------------------------

* P0 and P16 only terminate the strings and make no decision of their own.
* Loads shrink by 0.895 per tap from P8 to P15, so every pair stays 22 mV or
* more above vdss within 1 LSB of its own tap at ff, 1.08 V, 125 C with wcs
* rppd (P7, the last full load, is the closest). Equal neighbour ratios keep
* the interpolated thresholds within 0.06 LSB of their place.
* Note that the grading costs gain at the top, so P12 to P15 have a 30 um
* pair (12 um2): gain 1.98 against 1.76 at T(30) and 1.74 mV against 2.07 mV
* of array offset there (DC runs at tt), for 26 mV or more of pair margin at
* ff, 1.08 V, 125 C and 0.06 pF more input capacitance at mid-scale.
* With VIN well below VREFP, P16 is fully steered, and its reference device
* carries the whole tail through one load with its gate at VREFP. Its pair
* is twice as wide at half the length: gm/ID 18.1 against 13.1 with the tail
* shared (sizing tables, cross_fast), and VGS - vdss at full tail 0.193 V
* against 0.184 V, since the kit's threshold rises at short length. A 15 um
* by 4 um load then leaves 24 mV of margin at ff, 1.08 V, 125 C over the
* whole input range, at 0.92 of the gain at T(31). Its pair offset is
* 2.1 mV against 1.5 mV, because the kit draws a length error for each
* instance.
xp0    VDDA  VSSA  VIN  VREFN  PEND0   NEND0   IBIAS  kf_preamp
xp1    VDDA  VSSA  VIN  TAP1   OP1     ON1     IBIAS  kf_preamp
xp2    VDDA  VSSA  VIN  TAP2   OP3     ON3     IBIAS  kf_preamp
xp3    VDDA  VSSA  VIN  TAP3   OP5     ON5     IBIAS  kf_preamp
xp4    VDDA  VSSA  VIN  TAP4   OP7     ON7     IBIAS  kf_preamp
xp5    VDDA  VSSA  VIN  TAP5   OP9     ON9     IBIAS  kf_preamp
xp6    VDDA  VSSA  VIN  TAP6   OP11    ON11    IBIAS  kf_preamp
xp7    VDDA  VSSA  VIN  TAP7   OP13    ON13    IBIAS  kf_preamp
xp8    VDDA  VSSA  VIN  TAP8   OP15    ON15    IBIAS  kf_preamp  load=28.4u    loadw=2.12u
xp9    VDDA  VSSA  VIN  TAP9   OP17    ON17    IBIAS  kf_preamp  load=26.87u   loadw=2.24u
xp10   VDDA  VSSA  VIN  TAP10  OP19    ON19    IBIAS  kf_preamp  load=25.36u   loadw=2.36u
xp11   VDDA  VSSA  VIN  TAP11  OP21    ON21    IBIAS  kf_preamp  load=23.99u   loadw=2.5u
xp12   VDDA  VSSA  VIN  TAP12  OP23    ON23    IBIAS  kf_preamp  load=22.69u   loadw=2.64u   pairw=30u     fingers=6
xp13   VDDA  VSSA  VIN  TAP13  OP25    ON25    IBIAS  kf_preamp  load=21.46u   loadw=2.79u   pairw=30u     fingers=6
xp14   VDDA  VSSA  VIN  TAP14  OP27    ON27    IBIAS  kf_preamp  load=20.26u   loadw=2.96u   pairw=30u     fingers=6
xp15   VDDA  VSSA  VIN  TAP15  OP29    ON29    IBIAS  kf_preamp  load=19.17u   loadw=3.12u   pairw=30u     fingers=6
xp16   VDDA  VSSA  VIN  VREFP  PEND16  NEND16  IBIAS  kf_preamp  load=15u      loadw=4u      pairw=60u     fingers=12  pairl=0.2u

* ------------------------------------------------------------------------------
* Interpolation strings
* ------------------------------------------------------------------------------

* Each half of a segment is four times the load on either side (the geometric
* mean of the two): 15.6 kohm from P0 to P7, falling with the graded loads to
* 6.1 kohm between P15 and P16, so the one-sided end moves T(1) by about
* 0.1 LSB. The top segment is split 13.6 um to 10.0 um toward P16's smaller
* load, which puts T(31) in line with T(29) and T(30). With 15.6 kohm
* everywhere the interpolated nodes of the top slices settled with a time
* constant near 1.1 ns after the latch equalizer let go, and T(29) saw 1.39
* of its DC gain of 2.06 at the sampling edge (slice fixture, extracted
* array, tt); graded, the figure is 1.72.
* Minimum width keeps the string's own capacitance off the interpolated nodes.
xsp0a    PEND0   OP0     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp0b    OP0     OP1     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp2a    OP1     OP2     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp2b    OP2     OP3     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp4a    OP3     OP4     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp4b    OP4     OP5     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp6a    OP5     OP6     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp6b    OP6     OP7     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp8a    OP7     OP8     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp8b    OP8     OP9     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp10a   OP9     OP10    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp10b   OP10    OP11    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp12a   OP11    OP12    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp12b   OP12    OP13    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsp14a   OP13    OP14    VSSA  rppd  w=0.5u  l=28.82u  b=0
xsp14b   OP14    OP15    VSSA  rppd  w=0.5u  l=28.82u  b=0
xsp16a   OP15    OP16    VSSA  rppd  w=0.5u  l=25.78u  b=0
xsp16b   OP16    OP17    VSSA  rppd  w=0.5u  l=25.78u  b=0
xsp18a   OP17    OP18    VSSA  rppd  w=0.5u  l=23.09u  b=0
xsp18b   OP18    OP19    VSSA  rppd  w=0.5u  l=23.09u  b=0
xsp20a   OP19    OP20    VSSA  rppd  w=0.5u  l=20.65u  b=0
xsp20b   OP20    OP21    VSSA  rppd  w=0.5u  l=20.65u  b=0
xsp22a   OP21    OP22    VSSA  rppd  w=0.5u  l=18.47u  b=0
xsp22b   OP22    OP23    VSSA  rppd  w=0.5u  l=18.47u  b=0
xsp24a   OP23    OP24    VSSA  rppd  w=0.5u  l=16.53u  b=0
xsp24b   OP24    OP25    VSSA  rppd  w=0.5u  l=16.53u  b=0
xsp26a   OP25    OP26    VSSA  rppd  w=0.5u  l=14.75u  b=0
xsp26b   OP26    OP27    VSSA  rppd  w=0.5u  l=14.75u  b=0
xsp28a   OP27    OP28    VSSA  rppd  w=0.5u  l=13.19u  b=0
xsp28b   OP28    OP29    VSSA  rppd  w=0.5u  l=13.19u  b=0
xsp30a   OP29    OP30    VSSA  rppd  w=0.5u  l=13.6u   b=0
xsp30b   OP30    PEND16  VSSA  rppd  w=0.5u  l=10.0u   b=0

xsn0a    NEND0   ON0     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn0b    ON0     ON1     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn2a    ON1     ON2     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn2b    ON2     ON3     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn4a    ON3     ON4     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn4b    ON4     ON5     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn6a    ON5     ON6     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn6b    ON6     ON7     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn8a    ON7     ON8     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn8b    ON8     ON9     VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn10a   ON9     ON10    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn10b   ON10    ON11    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn12a   ON11    ON12    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn12b   ON12    ON13    VSSA  rppd  w=0.5u  l=30.5u  b=0
xsn14a   ON13    ON14    VSSA  rppd  w=0.5u  l=28.82u  b=0
xsn14b   ON14    ON15    VSSA  rppd  w=0.5u  l=28.82u  b=0
xsn16a   ON15    ON16    VSSA  rppd  w=0.5u  l=25.78u  b=0
xsn16b   ON16    ON17    VSSA  rppd  w=0.5u  l=25.78u  b=0
xsn18a   ON17    ON18    VSSA  rppd  w=0.5u  l=23.09u  b=0
xsn18b   ON18    ON19    VSSA  rppd  w=0.5u  l=23.09u  b=0
xsn20a   ON19    ON20    VSSA  rppd  w=0.5u  l=20.65u  b=0
xsn20b   ON20    ON21    VSSA  rppd  w=0.5u  l=20.65u  b=0
xsn22a   ON21    ON22    VSSA  rppd  w=0.5u  l=18.47u  b=0
xsn22b   ON22    ON23    VSSA  rppd  w=0.5u  l=18.47u  b=0
xsn24a   ON23    ON24    VSSA  rppd  w=0.5u  l=16.53u  b=0
xsn24b   ON24    ON25    VSSA  rppd  w=0.5u  l=16.53u  b=0
xsn26a   ON25    ON26    VSSA  rppd  w=0.5u  l=14.75u  b=0
xsn26b   ON26    ON27    VSSA  rppd  w=0.5u  l=14.75u  b=0
xsn28a   ON27    ON28    VSSA  rppd  w=0.5u  l=13.19u  b=0
xsn28b   ON28    ON29    VSSA  rppd  w=0.5u  l=13.19u  b=0
xsn30a   ON29    ON30    VSSA  rppd  w=0.5u  l=13.6u   b=0
xsn30b   ON30    NEND16  VSSA  rppd  w=0.5u  l=10.0u   b=0

.ends kf_array
