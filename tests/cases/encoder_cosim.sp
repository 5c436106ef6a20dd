LATIF encoder RTL on d_cosim behind an ideal flash
* ============================================================================
* encoder_cosim.sp
* Encoder RTL on d_cosim behind an ideal flash
* ============================================================================
* Run this deck from the repository root, because d_cosim opens the .vvp
* relative to the working directory and not to the deck.

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vrefp vrefp 0 1.05
vrefn vrefn 0 0.55
vclk  clk   0 pulse(0 1.2 1u 1n 1n 499n 1u)
vrst  rst_n 0 pwl(0 0 1.25u 0 1.251u 1.2)

* Code centres 31 (under reset), then 1 2 0 17 30 29 31 6 11, each changing
* at a falling clock edge
vin vin 0 pwl(
+ 0      1.0421875  1.5u   1.0421875
+ 1.501u 0.5734375  2.5u   0.5734375
+ 2.501u 0.5890625  3.5u   0.5890625
+ 3.501u 0.5578125  4.5u   0.5578125
+ 4.501u 0.8234375  5.5u   0.8234375
+ 5.501u 1.0265625  6.5u   1.0265625
+ 6.501u 1.0109375  7.5u   1.0109375
+ 7.501u 1.0421875  8.5u   1.0421875
+ 8.501u 0.6515625  9.5u   0.6515625
+ 9.501u 0.7296875)

* ----------------------------------------------------------------------------
* Ideal ladder, T(k) at node tk
* ----------------------------------------------------------------------------

rl1  vrefn t1    1k
rl2  t1    t2    1k
rl3  t2    t3    1k
rl4  t3    t4    1k
rl5  t4    t5    1k
rl6  t5    t6    1k
rl7  t6    t7    1k
rl8  t7    t8    1k
rl9  t8    t9    1k
rl10 t9    t10   1k
rl11 t10   t11   1k
rl12 t11   t12   1k
rl13 t12   t13   1k
rl14 t13   t14   1k
rl15 t14   t15   1k
rl16 t15   t16   1k
rl17 t16   t17   1k
rl18 t17   t18   1k
rl19 t18   t19   1k
rl20 t19   t20   1k
rl21 t20   t21   1k
rl22 t21   t22   1k
rl23 t22   t23   1k
rl24 t23   t24   1k
rl25 t24   t25   1k
rl26 t25   t26   1k
rl27 t26   t27   1k
rl28 t27   t28   1k
rl29 t28   t29   1k
rl30 t29   t30   1k
rl31 t30   t31   1k
rl32 t31   vrefp 1k

* ----------------------------------------------------------------------------
* Comparators and encoder
* ----------------------------------------------------------------------------

amain [%vd(vin t1) %vd(vin t3) %vd(vin t5) %vd(vin t7) %vd(vin t9) %vd(vin t11)
+ %vd(vin t13) %vd(vin t15) %vd(vin t17) %vd(vin t19) %vd(vin t21) %vd(vin t23)
+ %vd(vin t25) %vd(vin t27) %vd(vin t29) %vd(vin t31)]
+ [th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15] compare
atime [%vd(vin t2) %vd(vin t4) %vd(vin t6) %vd(vin t8) %vd(vin t10) %vd(vin t12)
+ %vd(vin t14) %vd(vin t16) %vd(vin t18) %vd(vin t20) %vd(vin t22) %vd(vin t24)
+ %vd(vin t26) %vd(vin t28) %vd(vin t30)]
+ [tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14] compare
aclock [clk rst_n] [dclk drst_n] logic

aencoder [dclk drst_n th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13
+ tc14] [dcode0 dcode1 dcode2 dcode3 dcode4] encoder

acode [dcode0 dcode1 dcode2 dcode3 dcode4] [code0 code1 code2 code3 code4] level

.model compare adc_bridge in_low=0 in_high=0
.model logic   adc_bridge in_low=0.6 in_high=0.6
.model level   dac_bridge out_low=0 out_high=1 out_undef=0.5
.model encoder d_cosim simulation="ivlng"
+ sim_args=["build/encoder/latif_encoder_cosim.vvp"]

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 10.5u
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
meas tran code_0u9  find code at=0.9u
meas tran code_1u2  find code at=1.2u
meas tran code_1u9  find code at=1.9u
meas tran code_2u4  find code at=2.4u
meas tran code_3u4  find code at=3.4u
meas tran code_4u4  find code at=4.4u
meas tran code_5u4  find code at=5.4u
meas tran code_6u4  find code at=6.4u
meas tran code_7u4  find code at=7.4u
meas tran code_8u4  find code at=8.4u
meas tran code_9u4  find code at=9.4u
meas tran code_10u4 find code at=10.4u
.endc

.end
