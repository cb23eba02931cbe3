* ----------------------------------------------------------------------------
* core_harness.spice    supplies, trim and loads of the core benches
* ----------------------------------------------------------------------------
* The trim code is set by sources at 1000 on every latch, CAL is low and
* CAL_DONE high, as after calibration. Each bench drives CLK and the pins.

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd      0 {vdd}
Vss      vss      0 0
Vssa     vssa     0 0
Vload    vload    0 {vdd}
Vref     src_vref 0 {vdd-0.05}
Rref     src_vref vref 2k

* ----------------------------------------------------------------------------
* Trim code and mode
* ----------------------------------------------------------------------------
Vhigh    high     0 {vdd}
Rtrim0   0    trim0 2k
Rtrim1   0    trim1 2k
Rtrim2   0    trim2 2k
Rtrim3   high trim3 2k
Rtrim4   0    trim4 2k
Rtrim5   0    trim5 2k
Rtrim6   0    trim6 2k
Rtrim7   high trim7 2k
Rtrim8   0    trim8 2k
Rtrim9   0    trim9 2k
Rtrim10  0    trim10 2k
Rtrim11  high trim11 2k
Rtrim12  0    trim12 2k
Rtrim13  0    trim13 2k
Rtrim14  0    trim14 2k
Rtrim15  high trim15 2k
Rcali    0        cali   2k
Rdonei   high     donei  2k

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
Xdut clk a0 a1 a2 a3 ws0 ws1 d0 d1 d2 d3 we re vref
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ cali donei q0 q1 q2 q3 cal_done vdd vss vssa sirten_core

* ----------------------------------------------------------------------------
* Output loads, 20 fF and an inverter
* ----------------------------------------------------------------------------
Cq0   q0       0 20f
Cq1   q1       0 20f
Cq2   q2       0 20f
Cq3   q3       0 20f
Cdone cal_done 0 20f
Xlq0  lq0 q0       vload 0 sg13g2_inv_1
Xlq1  lq1 q1       vload 0 sg13g2_inv_1
Xlq2  lq2 q2       vload 0 sg13g2_inv_1
Xlq3  lq3 q3       vload 0 sg13g2_inv_1
Xldn  ldn cal_done vload 0 sg13g2_inv_1
