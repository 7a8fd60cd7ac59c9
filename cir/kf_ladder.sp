* kf_ladder
* ==============================================================================
* kf_ladder.sp  rppd reference ladder with decoupled taps
* ==============================================================================

* T16 and T0 are joined to VREFP and VREFN by the array, which keeps the end
* taps on the reference pins and away from any segment current.
.subckt kf_ladder VREFP VREFN T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 VSSA

* segments
* 100 ohm and 148 um2 each, 25 mV per segment at 250 uA
xr16  VREFP  T15    VSSA  rppd  w=20u  l=7.4u  b=0
xr15  T15    T14    VSSA  rppd  w=20u  l=7.4u  b=0
xr14  T14    T13    VSSA  rppd  w=20u  l=7.4u  b=0
xr13  T13    T12    VSSA  rppd  w=20u  l=7.4u  b=0
xr12  T12    T11    VSSA  rppd  w=20u  l=7.4u  b=0
xr11  T11    T10    VSSA  rppd  w=20u  l=7.4u  b=0
xr10  T10    T9     VSSA  rppd  w=20u  l=7.4u  b=0
xr9   T9     T8     VSSA  rppd  w=20u  l=7.4u  b=0
xr8   T8     T7     VSSA  rppd  w=20u  l=7.4u  b=0
xr7   T7     T6     VSSA  rppd  w=20u  l=7.4u  b=0
xr6   T6     T5     VSSA  rppd  w=20u  l=7.4u  b=0
xr5   T5     T4     VSSA  rppd  w=20u  l=7.4u  b=0
xr4   T4     T3     VSSA  rppd  w=20u  l=7.4u  b=0
xr3   T3     T2     VSSA  rppd  w=20u  l=7.4u  b=0
xr2   T2     T1     VSSA  rppd  w=20u  l=7.4u  b=0
xr1   T1     VREFN  VSSA  rppd  w=20u  l=7.4u  b=0

* tap decoupling
* 0.4 pF each, 0.2 ns with the 400 ohm source seen at mid-ladder
xc16  T16  VSSA  cap_cmim  w=16.3u  l=16.3u
xc15  T15  VSSA  cap_cmim  w=16.3u  l=16.3u
xc14  T14  VSSA  cap_cmim  w=16.3u  l=16.3u
xc13  T13  VSSA  cap_cmim  w=16.3u  l=16.3u
xc12  T12  VSSA  cap_cmim  w=16.3u  l=16.3u
xc11  T11  VSSA  cap_cmim  w=16.3u  l=16.3u
xc10  T10  VSSA  cap_cmim  w=16.3u  l=16.3u
xc9   T9   VSSA  cap_cmim  w=16.3u  l=16.3u
xc8   T8   VSSA  cap_cmim  w=16.3u  l=16.3u
xc7   T7   VSSA  cap_cmim  w=16.3u  l=16.3u
xc6   T6   VSSA  cap_cmim  w=16.3u  l=16.3u
xc5   T5   VSSA  cap_cmim  w=16.3u  l=16.3u
xc4   T4   VSSA  cap_cmim  w=16.3u  l=16.3u
xc3   T3   VSSA  cap_cmim  w=16.3u  l=16.3u
xc2   T2   VSSA  cap_cmim  w=16.3u  l=16.3u
xc1   T1   VSSA  cap_cmim  w=16.3u  l=16.3u
xc0   T0   VSSA  cap_cmim  w=16.3u  l=16.3u

.ends kf_ladder
