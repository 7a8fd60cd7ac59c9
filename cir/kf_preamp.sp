* kf_preamp
* ==============================================================================
* kf_preamp.sp  resistively loaded NMOS preamplifier
* ==============================================================================

* The load length is a parameter because the upper preamplifiers of the array
* run a smaller load drop to keep their pair saturated near the top tap.
.subckt kf_preamp VDDA VSSA INP INN OUTP OUTN NBIAS load=30u

* loads
* 3.9 kohm at 30 um for 0.27 V drop and gain 3.5 at tt, 2 um wide for matching
xrloadp  VDDA  OUTP   VSSA  rppd  w=2u  l={load}  b=0
xrloadn  VDDA  OUTN   VSSA  rppd  w=2u  l={load}  b=0

* input pair
* gm/ID 15.0 at 3.75 uA/um and L 0.4, tt (18.6 ss -40 C, 11.9 ff 125 C), 8 um2 for offset
xminp    OUTN  INP    TAIL  VSSA  sg13_lv_nmos  w=20u  l=0.4u  ng=4
xminn    OUTP  INN    TAIL  VSSA  sg13_lv_nmos  w=20u  l=0.4u  ng=4

* tail mirror
* 2.7 uA/um at L 0.5, vdss 0.109 V at ss -40 C, for the bottom tap
xmtail   TAIL  NBIAS  VSSA  VSSA  sg13_lv_nmos  w=55u  l=0.5u  ng=11

.ends kf_preamp
