stress: device voltages of the converter under steps and droops
* ==============================================================================
* stress.sp  terminal voltages and rail excursions under steps
* ==============================================================================
* VIN makes full-scale steps at the reset edges, then droops that land within
* 1 LSB of a direct or an interpolated threshold at several instants of the
* period. Every node is saved, and the post script takes the largest voltage
* across any device and the largest excursion past the cell's own rails.

.include cir/kf_adc.sp

.param period = 2.5n
.param first  = 0.5n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  supply 0      {vdd}
rsupply  supply vdda   0.5
csupply  vdda   0      200p
rreturn  vssa   0      0.5
creturn  vssa   0      200p

vtop     top    0      1.04375
rtop     top    vrefp  10
vbottom  bottom 0      0.64375
rbottom  bottom vrefn  10

ibias    vdda   ibias_pin  50u
rbias    vdda   ibias_pin  1meg

* ------------------------------------------------------------------------------
* Clock and input
* ------------------------------------------------------------------------------

vclock   clk_src 0  pulse(0 {vdd} {first} 50p 50p {period / 2 - 50p} {period})
rclock   clk_src clk  50

* Sampling edges fall at 0.5 ns + k periods and reset edges 1.25 ns later.
* Four full-scale steps come at reset edges. The droops from the top and the
* rises from the bottom then land on T(16) - 0.5 LSB, T(17) + 0.5 LSB and
* T(16) + 0.5 LSB, arriving 1.25, 0.9, 1.0, 0.6 and 0.3 ns before a sampling
* edge.
vstep    step   0  pwl(
+ 0       0.625
+ 1.75n   0.625    1.80n   1.075
+ 4.25n   1.075    4.30n   0.625
+ 6.75n   0.625    6.80n   1.075
+ 9.25n   1.075    9.30n   0.625
+ 11.75n  0.625    11.80n  1.075
+ 14.25n  1.075    14.30n  0.8375
+ 16.75n  0.8375   16.80n  1.075
+ 19.60n  1.075    19.65n  0.8625
+ 21.75n  0.8625   21.80n  0.625
+ 24.50n  0.625    24.55n  0.8500
+ 26.75n  0.8500   26.80n  1.075
+ 29.90n  1.075    29.95n  0.8375
+ 31.75n  0.8375   31.80n  0.625
+ 35.20n  0.625    35.25n  0.8625
+ 36.75n  0.8625   36.80n  1.075 )
rgrid    step   vin  25
cgrid    vin    0    2p

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xadc  vdda vssa vin vrefp vrefn ibias_pin clk
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+     clkd  kf_adc

* encoder flip-flop D and clock pins
cdin30 t30 vssa 2f
cdin29 t29 vssa 2f
cdin28 t28 vssa 2f
cdin27 t27 vssa 2f
cdin26 t26 vssa 2f
cdin25 t25 vssa 2f
cdin24 t24 vssa 2f
cdin23 t23 vssa 2f
cdin22 t22 vssa 2f
cdin21 t21 vssa 2f
cdin20 t20 vssa 2f
cdin19 t19 vssa 2f
cdin18 t18 vssa 2f
cdin17 t17 vssa 2f
cdin16 t16 vssa 2f
cdin15 t15 vssa 2f
cdin14 t14 vssa 2f
cdin13 t13 vssa 2f
cdin12 t12 vssa 2f
cdin11 t11 vssa 2f
cdin10 t10 vssa 2f
cdin9  t9  vssa 2f
cdin8  t8  vssa 2f
cdin7  t7  vssa 2f
cdin6  t6  vssa 2f
cdin5  t5  vssa 2f
cdin4  t4  vssa 2f
cdin3  t3  vssa 2f
cdin2  t2  vssa 2f
cdin1  t1  vssa 2f
cdin0  t0  vssa 2f
cclkd  clkd vssa 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The expanded netlist names every device and its nodes for the post script.
* The raw file holds every node, about 0.3 GB, and stays in the run folder.
* The KLU solver breaks .noise, so it is set here and not for every bench.
.options klu

.control
listing e > devices.lst
* A 5 ps step limit with the KLU solver gave 1.0 mV and 1.3 mV less than 2 ps
* at fast_hot, -40 C, at half the CPU time (design notes 10.5).
tran 5p 39.5n
set filetype=binary
write stress.raw
.endc

.end
