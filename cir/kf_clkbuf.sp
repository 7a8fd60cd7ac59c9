* kf_clkbuf
* ==============================================================================
* kf_clkbuf.sp  tapered clock driver for latches and encoder
* ==============================================================================

.subckt kf_clkbuf VDDA VSSA CLKIN CLKL CLKD

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------

* Four stages tapered by 3.3 from 5 fF (Wn 1 um, Wp 2 um, cgg_w 1.9 and
* 1.6 fF/um at L 0.13, tt) to the 0.63 pF of 31 latch clock pins at 10.5 fF
* and 0.3 pF of wiring. FO4 is 46 ps at tt and 68 ps at ss -40 C.
xmn1     C1     CLKIN  VSSA  VSSA  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp1     C1     CLKIN  VDDA  VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn2     C2     C1     VSSA  VSSA  sg13_lv_nmos  w=3.3u  l=0.13u  ng=1
xmp2     C2     C1     VDDA  VDDA  sg13_lv_pmos  w=6.6u  l=0.13u  ng=2
xmn3     C3     C2     VSSA  VSSA  sg13_lv_nmos  w=11u   l=0.13u  ng=4
xmp3     C3     C2     VDDA  VDDA  sg13_lv_pmos  w=22u   l=0.13u  ng=8
xmn4     CLKL   C3     VSSA  VSSA  sg13_lv_nmos  w=36u   l=0.13u  ng=12
xmp4     CLKL   C3     VDDA  VDDA  sg13_lv_pmos  w=72u   l=0.13u  ng=24

* ------------------------------------------------------------------------------
* Encoder clock
* ------------------------------------------------------------------------------

* taken after CLKL, so the encoder clock rises after the latch clock
xmn5     D1     CLKL   VSSA  VSSA  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmp5     D1     CLKL   VDDA  VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmn6     CLKD   D1     VSSA  VSSA  sg13_lv_nmos  w=3u    l=0.13u  ng=1
xmp6     CLKD   D1     VDDA  VDDA  sg13_lv_pmos  w=6u    l=0.13u  ng=2

.ends kf_clkbuf
