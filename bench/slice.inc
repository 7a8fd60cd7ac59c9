* ==============================================================================
* slice.inc  slice fixture for the offset and decision benches
* ==============================================================================
* Typed out by bench/slice_fixture.py from cir/kf_latch.sp, do not edit by hand.
* The deck sets the parameter slice (k of the measured threshold T(k)). The
* latch of T(k) and two neighbours each side are whole kf_latch cells. The
* others are kf_latch without its SR latch, so their StrongARM still decides
* and drives the input equalizer, which kicks the array as in the converter.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  SUPPLY  0      {vdd}
rsupply  SUPPLY  VDDA   0.5
csupply  VDDA    0      200p
rground  VSSA    0      0.5
cground  VSSA    0      200p

vrefp    REFPS   0      1.04375
rrefp    REFPS   VREFP  10
vrefn    REFNS   0      0.64375
rrefn    REFNS   VREFN  10

* bias current, 50 uA sunk by the array
ibias    VDDA    IBIAS  50u
rbias    VDDA    IBIAS  1meg

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* 400 MHz, 50 ohm source, 50 ps edges
vclk     CLKS    0      pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk     CLKS    CLK    50

xclock   VDDA    VSSA   CLK    CLKL   CLKD   kf_clkbuf

* estimated clock spine along the array, latch pins at its far end
cwclkl   CLKL    VSSA   150f
rwclk    CLKL    CLKM   25
cwclkm   CLKM    VSSA   150f

* encoder clock pin and its wiring
cwclkd   CLKD    VSSA   40f

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xarray   VDDA VSSA VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ kf_array

* estimated wiring on the array's ports
.include cir/kf_array_wiring.inc

* ------------------------------------------------------------------------------
* Latch without its SR latch
* ------------------------------------------------------------------------------

* Every device of kf_latch with its sizes, less the SR latch. Its four
* devices gated by OUTP and OUTN stay as gate load, with drain and source on
* their bulk. A far latch decides the same way in every conversion, so its
* SR latch never switches, and dropping it moved the measured latch input
* by 0.05 % (design notes 10.4).
.subckt slice_latch_load VDDA VSSA CLK INP INN
xmtail1  S      VDDA   VSSA  VSSA  sg13_lv_nmos  w=0.5u  l=2u     ng=1
xminp    DN     INP    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4
xminn    DP     INN    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4
xmldn    DN     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1
xmldp    DP     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1
xmtail   TAIL   CLK    VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xm2p     XN     DP     TAIL  VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xm2n     XP     DN     TAIL  VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmnn     OUTN   OUTP   XN    VSSA  sg13_lv_nmos  w=4u    l=0.3u   ng=1
xmnp     OUTP   OUTN   XP    VSSA  sg13_lv_nmos  w=4u    l=0.3u   ng=1
xmpn     OUTN   OUTP   VDDA  VDDA  sg13_lv_pmos  w=4u    l=0.3u   ng=1
xmpp     OUTP   OUTN   VDDA  VDDA  sg13_lv_pmos  w=4u    l=0.3u   ng=1
xmrxn    XN     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrxp    XP     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmron    OUTN   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrop    OUTP   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmivn    CLKB   CLK    VSSA  VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmivp    CLKB   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmdtail  TAILD  CLKB   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmd2p    XDN    DP     TAILD VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmd2n    XDP    DN     TAILD VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmdrn    XDN    CLKB   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmdrp    XDP    CLKB   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmeqp    INP    OUTP   INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmeqn    INP    OUTN   INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmqa     VDDA   OUTN   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmqd     VSSA   OUTN   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmba     VDDA   OUTP   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmbd     VSSA   OUTP   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
.ends slice_latch_load

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------

.if (abs(30 - (slice - 1)) <= 2)
xl30  VDDA VSSA CLKM OP30  ON30  Q30  QB30  kf_latch
cwq30  Q30  VSSA  10f
.else
xl30  VDDA VSSA CLKM OP30  ON30  slice_latch_load
.endif

.if (abs(29 - (slice - 1)) <= 2)
xl29  VDDA VSSA CLKM OP29  ON29  Q29  QB29  kf_latch
cwq29  Q29  VSSA  10f
.else
xl29  VDDA VSSA CLKM OP29  ON29  slice_latch_load
.endif

.if (abs(28 - (slice - 1)) <= 2)
xl28  VDDA VSSA CLKM OP28  ON28  Q28  QB28  kf_latch
cwq28  Q28  VSSA  10f
.else
xl28  VDDA VSSA CLKM OP28  ON28  slice_latch_load
.endif

.if (abs(27 - (slice - 1)) <= 2)
xl27  VDDA VSSA CLKM OP27  ON27  Q27  QB27  kf_latch
cwq27  Q27  VSSA  10f
.else
xl27  VDDA VSSA CLKM OP27  ON27  slice_latch_load
.endif

.if (abs(26 - (slice - 1)) <= 2)
xl26  VDDA VSSA CLKM OP26  ON26  Q26  QB26  kf_latch
cwq26  Q26  VSSA  10f
.else
xl26  VDDA VSSA CLKM OP26  ON26  slice_latch_load
.endif

.if (abs(25 - (slice - 1)) <= 2)
xl25  VDDA VSSA CLKM OP25  ON25  Q25  QB25  kf_latch
cwq25  Q25  VSSA  10f
.else
xl25  VDDA VSSA CLKM OP25  ON25  slice_latch_load
.endif

.if (abs(24 - (slice - 1)) <= 2)
xl24  VDDA VSSA CLKM OP24  ON24  Q24  QB24  kf_latch
cwq24  Q24  VSSA  10f
.else
xl24  VDDA VSSA CLKM OP24  ON24  slice_latch_load
.endif

.if (abs(23 - (slice - 1)) <= 2)
xl23  VDDA VSSA CLKM OP23  ON23  Q23  QB23  kf_latch
cwq23  Q23  VSSA  10f
.else
xl23  VDDA VSSA CLKM OP23  ON23  slice_latch_load
.endif

.if (abs(22 - (slice - 1)) <= 2)
xl22  VDDA VSSA CLKM OP22  ON22  Q22  QB22  kf_latch
cwq22  Q22  VSSA  10f
.else
xl22  VDDA VSSA CLKM OP22  ON22  slice_latch_load
.endif

.if (abs(21 - (slice - 1)) <= 2)
xl21  VDDA VSSA CLKM OP21  ON21  Q21  QB21  kf_latch
cwq21  Q21  VSSA  10f
.else
xl21  VDDA VSSA CLKM OP21  ON21  slice_latch_load
.endif

.if (abs(20 - (slice - 1)) <= 2)
xl20  VDDA VSSA CLKM OP20  ON20  Q20  QB20  kf_latch
cwq20  Q20  VSSA  10f
.else
xl20  VDDA VSSA CLKM OP20  ON20  slice_latch_load
.endif

.if (abs(19 - (slice - 1)) <= 2)
xl19  VDDA VSSA CLKM OP19  ON19  Q19  QB19  kf_latch
cwq19  Q19  VSSA  10f
.else
xl19  VDDA VSSA CLKM OP19  ON19  slice_latch_load
.endif

.if (abs(18 - (slice - 1)) <= 2)
xl18  VDDA VSSA CLKM OP18  ON18  Q18  QB18  kf_latch
cwq18  Q18  VSSA  10f
.else
xl18  VDDA VSSA CLKM OP18  ON18  slice_latch_load
.endif

.if (abs(17 - (slice - 1)) <= 2)
xl17  VDDA VSSA CLKM OP17  ON17  Q17  QB17  kf_latch
cwq17  Q17  VSSA  10f
.else
xl17  VDDA VSSA CLKM OP17  ON17  slice_latch_load
.endif

.if (abs(16 - (slice - 1)) <= 2)
xl16  VDDA VSSA CLKM OP16  ON16  Q16  QB16  kf_latch
cwq16  Q16  VSSA  10f
.else
xl16  VDDA VSSA CLKM OP16  ON16  slice_latch_load
.endif

.if (abs(15 - (slice - 1)) <= 2)
xl15  VDDA VSSA CLKM OP15  ON15  Q15  QB15  kf_latch
cwq15  Q15  VSSA  10f
.else
xl15  VDDA VSSA CLKM OP15  ON15  slice_latch_load
.endif

.if (abs(14 - (slice - 1)) <= 2)
xl14  VDDA VSSA CLKM OP14  ON14  Q14  QB14  kf_latch
cwq14  Q14  VSSA  10f
.else
xl14  VDDA VSSA CLKM OP14  ON14  slice_latch_load
.endif

.if (abs(13 - (slice - 1)) <= 2)
xl13  VDDA VSSA CLKM OP13  ON13  Q13  QB13  kf_latch
cwq13  Q13  VSSA  10f
.else
xl13  VDDA VSSA CLKM OP13  ON13  slice_latch_load
.endif

.if (abs(12 - (slice - 1)) <= 2)
xl12  VDDA VSSA CLKM OP12  ON12  Q12  QB12  kf_latch
cwq12  Q12  VSSA  10f
.else
xl12  VDDA VSSA CLKM OP12  ON12  slice_latch_load
.endif

.if (abs(11 - (slice - 1)) <= 2)
xl11  VDDA VSSA CLKM OP11  ON11  Q11  QB11  kf_latch
cwq11  Q11  VSSA  10f
.else
xl11  VDDA VSSA CLKM OP11  ON11  slice_latch_load
.endif

.if (abs(10 - (slice - 1)) <= 2)
xl10  VDDA VSSA CLKM OP10  ON10  Q10  QB10  kf_latch
cwq10  Q10  VSSA  10f
.else
xl10  VDDA VSSA CLKM OP10  ON10  slice_latch_load
.endif

.if (abs(9 - (slice - 1)) <= 2)
xl9   VDDA VSSA CLKM OP9   ON9   Q9   QB9   kf_latch
cwq9   Q9   VSSA  10f
.else
xl9   VDDA VSSA CLKM OP9   ON9   slice_latch_load
.endif

.if (abs(8 - (slice - 1)) <= 2)
xl8   VDDA VSSA CLKM OP8   ON8   Q8   QB8   kf_latch
cwq8   Q8   VSSA  10f
.else
xl8   VDDA VSSA CLKM OP8   ON8   slice_latch_load
.endif

.if (abs(7 - (slice - 1)) <= 2)
xl7   VDDA VSSA CLKM OP7   ON7   Q7   QB7   kf_latch
cwq7   Q7   VSSA  10f
.else
xl7   VDDA VSSA CLKM OP7   ON7   slice_latch_load
.endif

.if (abs(6 - (slice - 1)) <= 2)
xl6   VDDA VSSA CLKM OP6   ON6   Q6   QB6   kf_latch
cwq6   Q6   VSSA  10f
.else
xl6   VDDA VSSA CLKM OP6   ON6   slice_latch_load
.endif

.if (abs(5 - (slice - 1)) <= 2)
xl5   VDDA VSSA CLKM OP5   ON5   Q5   QB5   kf_latch
cwq5   Q5   VSSA  10f
.else
xl5   VDDA VSSA CLKM OP5   ON5   slice_latch_load
.endif

.if (abs(4 - (slice - 1)) <= 2)
xl4   VDDA VSSA CLKM OP4   ON4   Q4   QB4   kf_latch
cwq4   Q4   VSSA  10f
.else
xl4   VDDA VSSA CLKM OP4   ON4   slice_latch_load
.endif

.if (abs(3 - (slice - 1)) <= 2)
xl3   VDDA VSSA CLKM OP3   ON3   Q3   QB3   kf_latch
cwq3   Q3   VSSA  10f
.else
xl3   VDDA VSSA CLKM OP3   ON3   slice_latch_load
.endif

.if (abs(2 - (slice - 1)) <= 2)
xl2   VDDA VSSA CLKM OP2   ON2   Q2   QB2   kf_latch
cwq2   Q2   VSSA  10f
.else
xl2   VDDA VSSA CLKM OP2   ON2   slice_latch_load
.endif

.if (abs(1 - (slice - 1)) <= 2)
xl1   VDDA VSSA CLKM OP1   ON1   Q1   QB1   kf_latch
cwq1   Q1   VSSA  10f
.else
xl1   VDDA VSSA CLKM OP1   ON1   slice_latch_load
.endif

.if (abs(0 - (slice - 1)) <= 2)
xl0   VDDA VSSA CLKM OP0   ON0   Q0   QB0   kf_latch
cwq0   Q0   VSSA  10f
.else
xl0   VDDA VSSA CLKM OP0   ON0   slice_latch_load
.endif
