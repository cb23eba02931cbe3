SIRTEN offsets bench, calibration of four latches with known offsets
* ----------------------------------------------------------------------------
* offsets.sp    calibration codes against planted latch offsets
* ----------------------------------------------------------------------------
* The macro copy and the trim probes come from benches/offsets.py (make
* offsets). A source in series with each latch's SREF pin plants a known
* input offset, which is test stimulus and no part of the macro. The check
* runs as this bench's post script.

.param vdd=0.55
.include ../build/offsets/sirten.spice
.include ../build/offsets/probe.spice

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
* Clock, reset and idle pins through 2 kOhm
* ----------------------------------------------------------------------------
Vpin_clk   src_clk   0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Rpin_clk   src_clk   clk   2k
Vpin_rst_n src_rst_n 0 PWL(0 0 100n 0 {1e-7+vdd/8e6} {vdd})
Rpin_rst_n src_rst_n rst_n 2k
Rpin_a0    0 a0  2k
Rpin_a1    0 a1  2k
Rpin_a2    0 a2  2k
Rpin_a3    0 a3  2k
Rpin_ws0   0 ws0 2k
Rpin_ws1   0 ws1 2k
Rpin_d0    0 d0  2k
Rpin_d1    0 d1  2k
Rpin_d2    0 d2  2k
Rpin_d3    0 d3  2k
Rpin_we    0 we  2k
Rpin_re    0 re  2k

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xdut clk rst_n a0 a1 a2 a3 ws0 ws1 d0 d1 d2 d3 we re vref
+ q0 q1 q2 q3 cal_done vdd vss vssa sirten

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

.tran 1n {offsets_end} 0 2n

.control
set num_threads=1
run
rusage traniter
quit
.endc
.end
