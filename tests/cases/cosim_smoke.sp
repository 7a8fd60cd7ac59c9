keaflash encoder d_cosim smoke test
* ==============================================================================
* cosim_smoke.sp  thermometer ramp through kf_encoder in d_cosim
* ==============================================================================

.param vdd = 1.2
.param tc  = 2.5n
.param ts  = 0.3n
.param tr  = 20p

* clock and reset
* Reset is held over the rising edges at 1.25 ns and 3.75 ns, and valid
* rises at the third edge after release, 11.25 ns.
vclkd clkd 0 pulse(0 {vdd} 1.25n 20p 20p 1.23n 2.5n)
vrstn rstn 0 pwl(0 0 5.6n 0 5.62n {vdd})

* thermometer ramp
* Codes run 0 to 31 and back over 128 conversions. Two single bubbles next
* to the top of the ones, therm11 high in conversion 20 and therm18 low in
* conversion 40, each move the code by one.
vtherm0  therm0  0 pwl(0 0 {2*tc+ts} 0 {2*tc+ts+tr} {vdd} {126*tc+ts} {vdd} {126*tc+ts+tr} 0)
vtherm1  therm1  0 pwl(0 0 {4*tc+ts} 0 {4*tc+ts+tr} {vdd} {124*tc+ts} {vdd} {124*tc+ts+tr} 0)
vtherm2  therm2  0 pwl(0 0 {6*tc+ts} 0 {6*tc+ts+tr} {vdd} {122*tc+ts} {vdd} {122*tc+ts+tr} 0)
vtherm3  therm3  0 pwl(0 0 {8*tc+ts} 0 {8*tc+ts+tr} {vdd} {120*tc+ts} {vdd} {120*tc+ts+tr} 0)
vtherm4  therm4  0 pwl(0 0 {10*tc+ts} 0 {10*tc+ts+tr} {vdd} {118*tc+ts} {vdd} {118*tc+ts+tr} 0)
vtherm5  therm5  0 pwl(0 0 {12*tc+ts} 0 {12*tc+ts+tr} {vdd} {116*tc+ts} {vdd} {116*tc+ts+tr} 0)
vtherm6  therm6  0 pwl(0 0 {14*tc+ts} 0 {14*tc+ts+tr} {vdd} {114*tc+ts} {vdd} {114*tc+ts+tr} 0)
vtherm7  therm7  0 pwl(0 0 {16*tc+ts} 0 {16*tc+ts+tr} {vdd} {112*tc+ts} {vdd} {112*tc+ts+tr} 0)
vtherm8  therm8  0 pwl(0 0 {18*tc+ts} 0 {18*tc+ts+tr} {vdd} {110*tc+ts} {vdd} {110*tc+ts+tr} 0)
vtherm9  therm9  0 pwl(0 0 {20*tc+ts} 0 {20*tc+ts+tr} {vdd} {108*tc+ts} {vdd} {108*tc+ts+tr} 0)
vtherm10 therm10 0 pwl(0 0 {22*tc+ts} 0 {22*tc+ts+tr} {vdd} {106*tc+ts} {vdd} {106*tc+ts+tr} 0)
vtherm11 therm11 0 pwl(0 0 {20*tc+ts} 0 {20*tc+ts+tr} {vdd} {21*tc+ts} {vdd} {21*tc+ts+tr} 0 {24*tc+ts} 0 {24*tc+ts+tr} {vdd} {104*tc+ts} {vdd} {104*tc+ts+tr} 0)
vtherm12 therm12 0 pwl(0 0 {26*tc+ts} 0 {26*tc+ts+tr} {vdd} {102*tc+ts} {vdd} {102*tc+ts+tr} 0)
vtherm13 therm13 0 pwl(0 0 {28*tc+ts} 0 {28*tc+ts+tr} {vdd} {100*tc+ts} {vdd} {100*tc+ts+tr} 0)
vtherm14 therm14 0 pwl(0 0 {30*tc+ts} 0 {30*tc+ts+tr} {vdd} {98*tc+ts} {vdd} {98*tc+ts+tr} 0)
vtherm15 therm15 0 pwl(0 0 {32*tc+ts} 0 {32*tc+ts+tr} {vdd} {96*tc+ts} {vdd} {96*tc+ts+tr} 0)
vtherm16 therm16 0 pwl(0 0 {34*tc+ts} 0 {34*tc+ts+tr} {vdd} {94*tc+ts} {vdd} {94*tc+ts+tr} 0)
vtherm17 therm17 0 pwl(0 0 {36*tc+ts} 0 {36*tc+ts+tr} {vdd} {92*tc+ts} {vdd} {92*tc+ts+tr} 0)
vtherm18 therm18 0 pwl(0 0 {38*tc+ts} 0 {38*tc+ts+tr} {vdd} {40*tc+ts} {vdd} {40*tc+ts+tr} 0 {41*tc+ts} 0 {41*tc+ts+tr} {vdd} {90*tc+ts} {vdd} {90*tc+ts+tr} 0)
vtherm19 therm19 0 pwl(0 0 {40*tc+ts} 0 {40*tc+ts+tr} {vdd} {88*tc+ts} {vdd} {88*tc+ts+tr} 0)
vtherm20 therm20 0 pwl(0 0 {42*tc+ts} 0 {42*tc+ts+tr} {vdd} {86*tc+ts} {vdd} {86*tc+ts+tr} 0)
vtherm21 therm21 0 pwl(0 0 {44*tc+ts} 0 {44*tc+ts+tr} {vdd} {84*tc+ts} {vdd} {84*tc+ts+tr} 0)
vtherm22 therm22 0 pwl(0 0 {46*tc+ts} 0 {46*tc+ts+tr} {vdd} {82*tc+ts} {vdd} {82*tc+ts+tr} 0)
vtherm23 therm23 0 pwl(0 0 {48*tc+ts} 0 {48*tc+ts+tr} {vdd} {80*tc+ts} {vdd} {80*tc+ts+tr} 0)
vtherm24 therm24 0 pwl(0 0 {50*tc+ts} 0 {50*tc+ts+tr} {vdd} {78*tc+ts} {vdd} {78*tc+ts+tr} 0)
vtherm25 therm25 0 pwl(0 0 {52*tc+ts} 0 {52*tc+ts+tr} {vdd} {76*tc+ts} {vdd} {76*tc+ts+tr} 0)
vtherm26 therm26 0 pwl(0 0 {54*tc+ts} 0 {54*tc+ts+tr} {vdd} {74*tc+ts} {vdd} {74*tc+ts+tr} 0)
vtherm27 therm27 0 pwl(0 0 {56*tc+ts} 0 {56*tc+ts+tr} {vdd} {72*tc+ts} {vdd} {72*tc+ts+tr} 0)
vtherm28 therm28 0 pwl(0 0 {58*tc+ts} 0 {58*tc+ts+tr} {vdd} {70*tc+ts} {vdd} {70*tc+ts+tr} 0)
vtherm29 therm29 0 pwl(0 0 {60*tc+ts} 0 {60*tc+ts+tr} {vdd} {68*tc+ts} {vdd} {68*tc+ts+tr} 0)
vtherm30 therm30 0 pwl(0 0 {62*tc+ts} 0 {62*tc+ts+tr} {vdd} {66*tc+ts} {vdd} {66*tc+ts+tr} 0)

* encoder
.include bench/encoder_cosim.inc
xencoder clkd rstn
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+ therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+ therm14 therm13 therm12 therm11 therm10 therm9  therm8  therm7
+ therm6  therm5  therm4  therm3  therm2  therm1  therm0
+ d4 d3 d2 d1 d0 valid kf_encoder_cosim

.save v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)

* codes at every multiple of tc, midway between rising edges
.control
set num_threads=1
tran 2.5n 325n 0 10p
linearize v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
wrdata cosim_smoke.txt v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc

.end
