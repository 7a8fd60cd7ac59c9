* kf_preamp
* ==============================================================================
* kf_preamp.sp  resistively loaded NMOS preamplifier
* ==============================================================================

* Load and pair sizes are parameters because the upper preamplifiers of the
* array run a smaller load drop to keep their pair saturated near the top
* tap, the top five a wider pair to win back gain and matching there, and
* the top one a shorter pair to stay saturated when fully steered.
.subckt kf_preamp VDDA VSSA INP INN OUTP OUTN NBIAS load=30u loadw=2u pairw=20u fingers=4 pairl=0.4u

* loads
* 3.9 kohm at 30 um by 2 um for 0.27 V drop and gain 3.5 at tt. A shorter
* load is made wider to keep its 60 um2, which holds the pair's load
* mismatch near 0.19 % (rppd mismatch run, 60 draws a size).
xrloadp  VDDA  OUTP   VSSA  rppd  w={loadw}  l={load}  b=0
xrloadn  VDDA  OUTN   VSSA  rppd  w={loadw}  l={load}  b=0

* input pair
* gm/ID 15.0 at 3.75 uA/um and L 0.4, tt (18.6 ss -40 C, 11.9 ff 125 C), 8 um2 for offset
xminp    OUTN  INP    TAIL  VSSA  sg13_lv_nmos  w={pairw}  l={pairl}  ng={fingers}
xminn    OUTP  INN    TAIL  VSSA  sg13_lv_nmos  w={pairw}  l={pairl}  ng={fingers}

* tail mirror
* 2.7 uA/um at L 0.5, vdss 0.109 V at ss -40 C, for the bottom tap
xmtail   TAIL  NBIAS  VSSA  VSSA  sg13_lv_nmos  w=55u  l=0.5u  ng=11

.ends kf_preamp
