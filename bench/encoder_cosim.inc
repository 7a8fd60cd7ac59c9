* ==============================================================================
* encoder_cosim.inc  kf_encoder in Icarus behind XSPICE bridges
* ==============================================================================
* Needs .param vdd and build/encoder/kf_encoder.vvp (make encoder-cosim).
* valid is low through reset and until the code holds a conversion sampled
* after the release, the third CLKD rising edge after rstn rises; d4 to d0
* are 0 while it is low.
* d_cosim allows one tran per ngspice run, and a second tran or a reset hangs.

.subckt kf_encoder_cosim clkd rstn
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+ therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+ therm14 therm13 therm12 therm11 therm10 therm9  therm8  therm7
+ therm6  therm5  therm4  therm3  therm2  therm1  therm0
+ d4 d3 d2 d1 d0 valid

* analog to digital
ain [clkd rstn
+    therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+    therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+    therm14 therm13 therm12 therm11 therm10 therm9  therm8  therm7
+    therm6  therm5  therm4  therm3  therm2  therm1  therm0]
+   [clk_d rstn_d
+    t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d
+    t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d
+    t14_d t13_d t12_d t11_d t10_d t9_d  t8_d  t7_d
+    t6_d  t5_d  t4_d  t3_d  t2_d  t1_d  t0_d] kf_bridge_in

* encoder, ports in declaration order and each vector MSB first
aencoder [clk_d rstn_d
+    t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d
+    t22_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d
+    t14_d t13_d t12_d t11_d t10_d t9_d  t8_d  t7_d
+    t6_d  t5_d  t4_d  t3_d  t2_d  t1_d  t0_d]
+   [d4_d d3_d d2_d d1_d d0_d valid_d] kf_encoder_vvp

* digital to analog
aout [d4_d d3_d d2_d d1_d d0_d valid_d] [d4 d3 d2 d1 d0 valid] kf_bridge_out

* bridge and cosimulation models
* One threshold, with no unknown band. A band turns a slow clock edge into
* 0, X, 1, which Verilog takes as two rising edges.
.model kf_bridge_in   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+                                rise_delay=10p fall_delay=10p
.model kf_encoder_vvp d_cosim    simulation="ivlng" delay=10p
+                                sim_args=["$ROOT/build/encoder/kf_encoder.vvp"]
.model kf_bridge_out  dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                                input_load=1f t_rise=10p t_fall=10p

.ends kf_encoder_cosim
