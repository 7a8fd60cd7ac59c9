* kf_latch
* ==============================================================================
* kf_latch.sp  StrongARM comparator with NAND SR latch
* ==============================================================================

.subckt kf_latch VDDA VSSA CLK INP INN Q QB

* ------------------------------------------------------------------------------
* StrongARM stage
* ------------------------------------------------------------------------------

* tail
* 428 uA/um at L 0.13 and full gate, tt (270 at ss -40 C), 0.85 mA peak.
* A 6 um tail emptied XN and XP before the cross-coupled pair took over at
* ff 125 C, and 18 mV of input then gave wrong decisions.
xmtail   TAIL   CLK    VSSA  VSSA  sg13_lv_nmos  w=2u   l=0.13u  ng=1

* input pair
* 6 um2 for 2.25 mV of pair offset, L 0.3 for 0.7 % beta spread from dl
xminp    XN     INP    TAIL  VSSA  sg13_lv_nmos  w=20u  l=0.3u   ng=4
xminn    XP     INN    TAIL  VSSA  sg13_lv_nmos  w=20u  l=0.3u   ng=4

* cross-coupled pair
* L 0.3 rather than minimum because this pair's offset is divided only by
* the integration gain (about 2 at tt); at 0.13 it set 4.3 mV of the total.
xmnn     OUTN   OUTP   XN    VSSA  sg13_lv_nmos  w=4u   l=0.3u   ng=1
xmnp     OUTP   OUTN   XP    VSSA  sg13_lv_nmos  w=4u   l=0.3u   ng=1
xmpn     OUTN   OUTP   VDDA  VDDA  sg13_lv_pmos  w=4u   l=0.3u   ng=1
xmpp     OUTP   OUTN   VDDA  VDDA  sg13_lv_pmos  w=4u   l=0.3u   ng=1

* precharge
xmrxn    XN     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xmrxp    XP     CLK    VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xmron    OUTN   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xmrop    OUTP   CLK    VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1

* input equalizer
* The falling output turns its device on and shorts INP to INN once the
* decision is made. The input pair then returns equal channel charge to both
* inputs at the reset edge. Without it the higher input was kicked further
* and the next sample after a full-scale step followed the old decision.
* about 1.1 kohm on: id_w 103 uA/um, vdss 0.47 V at |vgs| 1.0 V, L 0.13, tt
xmeqp    INP    OUTP   INN   VDDA  sg13_lv_pmos  w=2u   l=0.13u  ng=1
xmeqn    INP    OUTN   INN   VDDA  sg13_lv_pmos  w=2u   l=0.13u  ng=1

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* OUTN and OUTP drive the bottom device of each NMOS stack. On the top device
* the gate charge follows the held state, which loaded the two sides unequally
* and gave over 4 mV of hysteresis.
xmqa     Q      OUTN   VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xmqb     Q      QB     VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xmqc     Q      QB     QS    VSSA  sg13_lv_nmos  w=1u   l=0.13u  ng=1
xmqd     QS     OUTN   VSSA  VSSA  sg13_lv_nmos  w=1u   l=0.13u  ng=1

xmba     QB     OUTP   VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xmbb     QB     Q      VDDA  VDDA  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xmbc     QB     Q      QBS   VSSA  sg13_lv_nmos  w=1u   l=0.13u  ng=1
xmbd     QBS    OUTP   VSSA  VSSA  sg13_lv_nmos  w=1u   l=0.13u  ng=1

.ends kf_latch
