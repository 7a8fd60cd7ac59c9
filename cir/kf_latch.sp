* kf_latch
* ==============================================================================
* kf_latch.sp  preamplifier, StrongARM comparator and NAND SR latch
* ==============================================================================

.subckt kf_latch VDDA VSSA CLK INP INN Q QB

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* The input pair runs at a small constant current and is never clocked, so its
* channel charge does not follow the clock. A clocked 20 um pair filled its
* channel while deciding and emptied it into the preamplifier outputs at the
* reset edge, which lifted them 0.6 V above VDDA at ff, 1.32 V.

* tail, gate at VDDA
* 73 uA/um at L 2 and full gate (gm/ID table, tt); 32 uA at tt, 15 uA at
* ss 125 C and 58 uA at ff -40 C in scratch operating points
xmtail1  S      VDDA   VSSA  VSSA  sg13_lv_nmos  w=0.5u  l=2u     ng=1

* input pair
* 6 um2 for 2.25 mV of pair offset; 0.8 uA/um puts it at gm/ID 24 at tt
* (L 0.3 gm/ID table), so its gate charge barely moves with the signal
* No cascode on the drains. Near the top tap the preamplifier outputs sit
* about 0.11 V below VDDA, where a cascode with its gate at VDDA left the
* pair in triode, and the T(30) offset sigma rose to about 8 mV (offset
* bench at tt, 30 seeds).
xminp    DN     INP    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4
xminn    DP     INN    S     VSSA  sg13_lv_nmos  w=20u   l=0.3u   ng=4

* loads, gate at VSSA
* 15 kohm in triode at tt: 0.24 V below VDDA at balance and a gain near 5
xmldn    DN     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1
xmldp    DP     VSSA   VDDA  VDDA  sg13_lv_pmos  w=1u    l=1u     ng=1

* ------------------------------------------------------------------------------
* StrongARM stage
* ------------------------------------------------------------------------------

* tail
* 428 uA/um at L 0.13 and full gate, tt (270 at ss -40 C), 0.85 mA peak.
* A 6 um tail emptied XN and XP before the cross-coupled pair took over at
* ff 125 C, and 18 mV of input then gave wrong decisions.
xmtail   TAIL   CLK    VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1

* input pair on DP and DN
* The input stage gain divides this pair's offset by about 5, so 0.6 um2 adds
* 1.45 mV (sensitivity run at tt). DP rises when INP is the higher input.
xm2p     XN     DP     TAIL  VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xm2n     XP     DN     TAIL  VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1

* cross-coupled pair
* L 0.3 rather than minimum because this pair's offset is divided only by
* the integration gain; it adds 1.0 mV behind the input stage
xmnn     OUTN   OUTP   XN    VSSA  sg13_lv_nmos  w=4u    l=0.3u   ng=1
xmnp     OUTP   OUTN   XP    VSSA  sg13_lv_nmos  w=4u    l=0.3u   ng=1
xmpn     OUTN   OUTP   VDDA  VDDA  sg13_lv_pmos  w=4u    l=0.3u   ng=1
xmpp     OUTP   OUTN   VDDA  VDDA  sg13_lv_pmos  w=4u    l=0.3u   ng=1

* precharge
xmrxn    XN     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrxp    XP     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmron    OUTN   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmrop    OUTP   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* StrongARM input replica
* ------------------------------------------------------------------------------

* The StrongARM pair draws channel charge from DN and DP while it decides and
* returns it at the reset edge, which lifted them 0.25 V above VDDA through
* the 15 kohm loads. This copy is clocked on the opposite phase, so it takes
* the charge up as the StrongARM pair gives it back. Sizes follow that pair.
xmivn    CLKB   CLK    VSSA  VSSA  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmivp    CLKB   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmdtail  TAILD  CLKB   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmd2p    XDN    DP     TAILD VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmd2n    XDP    DN     TAILD VSSA  sg13_lv_nmos  w=2u    l=0.3u   ng=1
xmdrn    XDN    CLKB   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmdrp    XDP    CLKB   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Input equalizer
* ------------------------------------------------------------------------------

* The falling output turns its device on and shorts INP to INN once the
* decision is made, so every preamplifier output restarts from balance after
* a large step. Without it, in-range steps after full-scale ones gave twice
* as many wrong decisions (stress deck, scratch runs at ff -40 C).
* about 1.1 kohm on: id_w 103 uA/um, vdss 0.47 V at |vgs| 1.0 V, L 0.13, tt
xmeqp    INP    OUTP   INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmeqn    INP    OUTN   INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* OUTN and OUTP drive the bottom device of each NMOS stack. On the top device
* the gate charge follows the held state, which loaded the two sides unequally
* and gave over 4 mV of hysteresis. The bottom devices are 2 um so that QS and
* QBS carry more capacitance when the top device turns off and kicks them
* below VSSA.
xmqa     Q      OUTN   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmqb     Q      QB     VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmqc     Q      QB     QS    VSSA  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmqd     QS     OUTN   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1

xmba     QB     OUTP   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmbb     QB     Q      VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmbc     QB     Q      QBS   VSSA  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmbd     QBS    OUTP   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1

.ends kf_latch
